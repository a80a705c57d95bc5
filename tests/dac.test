package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests dac]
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

# Fingers of a device of tune_dac, from the committed netlist.
proc fingers {name} {
    global root
    if {![regexp -line "^X$name \[^\\n\]* ng=(\[0-9\]+)\$" [read_file [file join $root cells tune_dac.spice]] -> count]} {
        error "tune_dac has no device $name"
    }
    return $count
}

# DAC current at a code relative to code 0, by hand: the fine mirror's fingers over the base's, and
# the diode copy of range 0 over the one the coarse bits select, since M8 mirrors the diode.
proc hand_ratio {code} {
    set fine [expr {$code % 64}]
    set coarse [expr {$code / 64}]
    set base [fingers F]
    set mirror $base
    for {set bit 0} {$bit < 6} {incr bit} {
        if {$fine & (1 << $bit)} {
            incr mirror [fingers F$bit]
        }
    }
    expr {double($mirror) / $base * [fingers D0] / [fingers D$coarse]}
}

# Gm at 1 MHz of the cell on tune_dac at each code, outputs shorted, at tt.
proc simulated {codes} {
    global root scratch
    set folder [file join $scratch run]
    file mkdir $folder
    set text "* gm_cell on tune_dac at chosen codes\n"
    append text ".lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n"
    append text ".include [file join $root cells gm_cell.spice]\n.include [file join $root cells tune_dac.spice]\n"
    append text ".param vdd=1.2\n.nodeset v(common)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}\n"
    append text ".option reltol=1e-4 noopiter\nvdd vdda 0 dc {vdd}\nvcode code 0 0\n"
    append text "[::gmc::benches::code_sources {{vdd}}]\n"
    append text "xdac $::gmc::netlist::code_ports vtune_n vdda 0 tune_dac\n"
    append text "vdiff diff 0 dc 0 ac 1\necommonp common half outp 0 0.5\necommonn half 0 outn 0 0.5\n"
    append text "einp inp common diff 0 0.5\neinn inn common diff 0 -0.5\n"
    append text "xdut inp inn outp outn vtune_n vdda 0 gm_cell\nvshort outp outn 0\n.control\n"
    foreach code $codes {
        append text "alter vcode dc = $code\nac lin 1 1meg 1meg\nlet gm = abs(i(vshort)) * 1e6\n"
        append text "echo \"gm $code \$&gm\"\ndestroy\n"
    }
    append text ".endc\n.end\n"
    set stream [open [file join $folder deck.sp] w]
    puts -nonewline $stream $text
    close $stream
    set init [read_file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set stream [open [file join $folder .spiceinit] w]
    puts $stream "$init\nset num_threads=1"
    close $stream
    set here [pwd]
    cd $folder
    catch {exec env PDK=ihp-sg13g2 ngspice -b deck.sp 2>/dev/null} output
    cd $here
    set gm {}
    foreach {- code value} [regexp -all -inline -line {^gm (\d+) ([-+0-9.eE]+)$} $output] {
        dict set gm $code $value
    }
    foreach code $codes {
        if {![dict exists $gm $code]} {
            error "ngspice gave no Gm at code $code"
        }
    }
    return $gm
}

# HAND CHECK OF THE DAC STEP
# Gm follows the DAC current as a power law, with its exponent taken from the two end codes. A step
# predicted from the fingers then agrees with the simulated one within a quarter, which a factor of 2
# in a mirror or a coarse bit swapped with a fine bit would break.
set codes {0 1 32 63 64 127 128 255}
set gm [simulated $codes]
set exponent [expr {log([dict get $gm 255] / [dict get $gm 0]) / log([hand_ratio 255])}]

proc predicted_step {from to} {
    global exponent
    expr {pow([hand_ratio $to] / [hand_ratio $from], $exponent) - 1}
}

proc simulated_step {from to} {
    global gm
    expr {[dict get $gm $to] / [dict get $gm $from] - 1}
}

foreach {number from to about} {
    1.0 0   1   {the least fine bit}
    1.1 0   32  {the most significant fine bit}
    1.2 63  64  {the carry into the second range}
    1.3 0   64  {the first coarse bit}
    1.4 127 128 {the carry into the third range}
    1.5 0   128 {the second coarse bit}
} {
    test dac-$number "the step of $about agrees with the hand calculation within a quarter" -body {
        set predicted [predicted_step $from $to]
        set simulated [simulated_step $from $to]
        list [expr {$predicted > 0}] [expr {abs($simulated / $predicted - 1) < 0.25}]
    } -result {1 1}
}

test dac-2.0 {a mirror of twice the fingers or a swapped coarse and fine bit falls outside the quarter} -body {
    set doubled [expr {pow(1 + 2 * ([hand_ratio 1] - 1), $exponent) - 1}]
    set swapped [expr {pow([hand_ratio 64], $exponent) - 1}]
    set simulated [simulated_step 0 1]
    list [expr {abs($simulated / $doubled - 1) < 0.25}] [expr {abs($simulated / $swapped - 1) < 0.25}]
} -result {0 0}

test dac-2.1 {a missing device of the DAC is an error} -body {
    fingers F6
} -returnCodes error -result {tune_dac has no device F6}

cleanupTests
