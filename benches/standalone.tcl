# Runs a cell bench on the schematic outside sign-off, at the corners and at the crossings of the plan.
# Usage: tclsh benches/standalone.tcl BENCH ?CONDITION ...?

set root [file dirname [file dirname [file normalize [info script]]]]

# CONDITIONS
# name process vdd temp, the corners of the locked limits first and the crossings after them
set conditions {
    tt      tt 1.2  27
    slow    ss 1.08 85
    fast    ff 1.32 -40
    sf      sf 1.2  27
    fs      fs 1.2  27
    ss_cold ss 1.08 -40
    ff_hot  ff 1.08 85
}

source [file join $root benches files.tcl]

if {$argc < 1} {
    fail "usage: tclsh benches/standalone.tcl BENCH ?CONDITION ...?"
}
set bench [lindex $argv 0]
set wanted [lrange $argv 1 end]
set deck [read_text [file join $root benches $bench.sp]]
foreach key {PDK_ROOT} {
    if {![info exists ::env($key)]} {
        fail "$key is not set"
    }
}
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

# DECKS
foreach name $wanted {
    if {$name ni [dict keys $conditions]} {
        fail "no condition $name"
    }
}
set status 0
foreach {name process vdd temp} $conditions {
    if {[llength $wanted] && $name ni $wanted} {
        continue
    }
    if {![regsub -line {^\.lib cornerMOSlv\.lib mos_tt$} $deck ".lib cornerMOSlv.lib mos_$process" text]} {
        fail "$bench.sp has no typical model line to replace"
    }
    if {![regsub -line {^\.param vdd=1\.2$} $text ".param vdd=$vdd\n.temp $temp" text]} {
        fail "$bench.sp has no supply line to replace"
    }
    regsub -all -line {^\.include \.\./} $text ".include $root/" text
    set folder [file join $root build standalone $bench $name]
    file mkdir $folder
    write_text [file join $folder $bench.sp] $text
    write_text [file join $folder .spiceinit] "[read_text [file join $kit .spiceinit]]\nset num_threads=1\n"
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    # A failed run still leaves its log, and a run without figures fails below.
    catch {exec ngspice -b $bench.sp >& run.log}
    cd $here
    set figures {}
    foreach line [split [read_text [file join $folder run.log]] \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> figure value]} {
            lappend figures "$figure = $value"
        }
    }
    if {![llength $figures]} {
        puts "$name: no figures, see [file join $folder run.log]"
        set status 1
        continue
    }
    puts "$name ($process, $vdd V, $temp C): [join $figures {, }]"
}
exit $status
