package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests gmid]
lappend auto_path [file join $root lib]
package require gmc

file delete -force $scratch
file mkdir $scratch

# HELPERS
proc read_file {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# Runs gmc with an environment of its own and returns its exit status and output.
proc gmc {environment args} {
    global root
    set status [catch {exec env {*}$environment tclsh [file join $root bin gmc] {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            error "gmc did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# A copy of the table with one line changed by the command given.
proc table_case {name command} {
    global scratch
    set lines [split [read_file [file join $scratch tables tt nmos.txt]] \n]
    set lines [{*}$command $lines]
    set path [file join $scratch cases $name.txt]
    write_file $path [join $lines \n]
    return $path
}

proc drop_row {lines} {
    lreplace $lines 200 200
}

proc garble_row {lines} {
    lreplace $lines 200 200 "0.130 0.150 0.020 5.1e-9 2.6e+01"
}

proc nan_row {lines} {
    set fields [regexp -all -inline {\S+} [lindex $lines 200]]
    lreplace $lines 200 200 [join [lreplace $fields 4 4 nan]]
}

proc twice_row {lines} {
    linsert $lines 200 [lindex $lines 201]
}

proc unchanged {lines} {
    return $lines
}

# Gm and drain current of one device from a direct operating point, in a run folder of the tool's kind.
proc operating_point {device length vgs vds} {
    global scratch root
    set sign [expr {$device eq "pmos" ? -1 : 1}]
    set probe "@n.xm.nsg13_lv_$device"
    set deck "* direct operating point\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n"
    append deck "vg g 0 [expr {$sign * $vgs}]\nvd d 0 [expr {$sign * $vds}]\n"
    append deck "xm d g 0 0 sg13_lv_$device w=5u l=${length}u ng=1\n"
    append deck ".control\nop\nlet id = abs($probe\[ids\])\nlet gm = abs($probe\[gm\])\n"
    append deck "echo \"id = \$&id\"\necho \"gm = \$&gm\"\n.endc\n.end\n"
    set folder [file join $scratch point $device]
    write_file [file join $folder point.sp] $deck
    ::gmc::deck::simulate [file join $folder point.sp] [file join $folder run]
    set log [read_file [file join $folder run run.log]]
    if {![regexp {id = (\S+)} $log -> id] || ![regexp {gm = (\S+)} $log -> gm]} {
        error "the operating point printed no id or gm"
    }
    list $id $gm
}

# TABLES
lassign [gmc {} gmid tt -lengths 4.92 -out [file join $scratch tables]] sweep_status sweep_output

test gmid-1.0 {both tables are written at a corner of the lock, with a line per finished sweep} -body {
    list $sweep_status [regexp -all {done \(\d+ of 18\)} $sweep_output] \
        [file isfile [file join $scratch tables tt nmos.txt]] [file isfile [file join $scratch tables tt pmos.txt]]
} -result {0 18 1 1}

test gmid-1.1 {a table holds every length, gate voltage and drain voltage of its sweep} -body {
    set table [::gmc::gmid::load [file join $scratch tables tt nmos.txt]]
    list [dict get $table lengths] [llength [dict get $table vgs]] [lindex [dict get $table vds] 0] \
        [lindex [dict get $table vds] end]
} -result {{0.130 0.250 0.500 1.000 2.000 4.000 4.920 8.000 16.000} 121 0.020 1.200}

foreach {number device length vgs vds} {
    2.0 nmos 4.92 0.550 0.600
    2.1 pmos 2.000 0.620 0.500
    2.2 nmos 4.92 0.555 0.575
} {
    test gmid-$number "a point of the $device table agrees with a direct operating point within 1%" -body {
        set table [::gmc::gmid::load [file join $scratch tables tt $device.txt]]
        set point [::gmc::gmid::point $table $length $vgs $vds]
        lassign [operating_point $device $length $vgs $vds] id gm
        set table_id [expr {[dict get $point id_per_w] * 5.0}]
        set table_gm [expr {[dict get $point gm_id] * $table_id}]
        list [expr {abs($table_id / $id - 1) < 0.01}] [expr {abs($table_gm / $gm - 1) < 0.01}]
    } -result {1 1}
}

test gmid-2.3 {a point just past the grid is refused} -body {
    set table [::gmc::gmid::load [file join $scratch tables tt nmos.txt]]
    ::gmc::gmid::point $table 2 1.21 0.6
} -returnCodes error -result {VGS 1.21 V lies outside the table, 0.000 V to 1.200 V}

test gmid-2.4 {a length off the grid is refused} -body {
    set table [::gmc::gmid::load [file join $scratch tables tt nmos.txt]]
    ::gmc::gmid::point $table 3 0.5 0.6
} -returnCodes error -result "[file join $scratch tables tt nmos.txt] has no length 3.000 um"

# REFUSED TABLES
test gmid-3.0 {an unchanged copy loads} -body {
    dict get [::gmc::gmid::load [table_case unchanged unchanged]] corner
} -result tt

test gmid-3.1 {a table with a missing row fails to load} -body {
    ::gmc::gmid::load [table_case missing drop_row]
} -returnCodes error -match glob -result {*misses 1 points of its grid}

test gmid-3.2 {a table with a garbled row fails to load} -body {
    ::gmc::gmid::load [table_case garbled garble_row]
} -returnCodes error -match glob -result {*line 201: cannot read*}

test gmid-3.3 {a table with nan in a row fails to load} -body {
    ::gmc::gmid::load [table_case nan nan_row]
} -returnCodes error -match glob -result {*line 201: cannot read*}

test gmid-3.4 {a table with a point given twice fails to load} -body {
    ::gmc::gmid::load [table_case twice twice_row]
} -returnCodes error -match glob -result {*line 203: the point 0.130 0.750 0.050 is given twice}

test gmid-3.5 {a missing table fails to load} -body {
    ::gmc::gmid::load [file join $scratch cases none.txt]
} -returnCodes error -match glob -result {gm/ID table * does not exist}

# REFUSED RUNS
test gmid-4.0 {a corner name not in the lock is refused} -body {
    gmc {} gmid typical -out [file join $scratch refused]
} -result {1 {gmc: corner typical is not in the locked limits (they name tt, slow, fast, sf, fs)}}

test gmid-4.1 {the kit nokit is refused} -body {
    gmc {} gmid tt -kit nokit -out [file join $scratch refused]
} -result {1 {gmc: kit nokit is not the kit of the locked limits, ihp-sg13g2}}

test gmid-4.2 {a missing ngspice is an error} -body {
    gmc [list PATH=[file dirname [info nameofexecutable]]] gmid tt -out [file join $scratch refused]
} -result {1 {gmc: ngspice is not on the PATH}}

test gmid-4.3 {a failed run is an error and writes no table} -body {
    set lock [string map {{process = "ss"} {process = "nokit"}} \
        [read_file [file join $root signoff rx_filter.limits.toml]]]
    write_file [file join $scratch cases failing.toml] $lock
    lassign [gmc {} gmid slow -lock [file join $scratch cases failing.toml] -out [file join $scratch failed]] \
        status output
    list $status [regexp -line {^gmc: ngspice failed on .*nmos L=0.130u \(see } $output] \
        [file exists [file join $scratch failed slow nmos.txt]]
} -result {1 1 0}

test gmid-4.4 {a lock with an unreadable corner line is refused} -body {
    set lock [string map {{vdd = 1.08} {vdd 1.08}} [read_file [file join $root signoff rx_filter.limits.toml]]]
    write_file [file join $scratch cases garbled.toml] $lock
    gmc {} gmid slow -lock [file join $scratch cases garbled.toml] -out [file join $scratch refused]
} -match glob -result {1 {gmc: * line *: cannot read 'vdd 1.08'}}

cleanupTests
