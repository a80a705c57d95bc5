package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests compensation]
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

proc run_gmc {program args} {
    set status [catch {exec tclsh $program {*}$args 2>@1} output options]
    if {$status} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "gmc did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# The filter specification with the cell terms of tt and a lag of DELAY.
proc lagging_spec {delay} {
    global root
    dict merge [::gmc::spec::read [file join $root design lpf5.tcl]] [dict create node_loss 0.0119 \
        input_capacitance_f 2.754e-12 output_capacitance_f 2.41e-13 excess_delay_s $delay]
}

# A characterisation whose Gm of 49.5 uS lags as a feed-forward of Gm times DELAY, atan(w DELAY),
# with EXTRA lines after it.
proc characterisation {name delay {extra {}}} {
    global scratch
    set lines {{code = 64} {gm_us = 49.5} {output_conductance = 2.9e-07} {output_capacitance = 2.4e-13}
        {input_capacitance = 2.75e-12}}
    foreach frequency {1e3 1e4 1e5 1e6 1.25892541e6 1.58489319e6 1e7} {
        set lag [expr {atan(2.0 * acos(-1) * $frequency * $delay) * 180.0 / acos(-1)}]
        lappend lines [format "gm_response %.9g %.6g %.6f" $frequency \
            [expr {49.5 * hypot(1.0, 2.0 * acos(-1) * $frequency * $delay)}] $lag]
    }
    set lines [concat $lines [admittance_lines 49.5e-6 2.75e-12 0.24e-12 [expr {49.5e-6 * $delay}]]]
    set path [file join $scratch characterisations $name.txt]
    write_file $path [join [concat $lines $extra] \n]
    return $path
}

# Characterisation lines of an ideal gm_cell: Gm from the input pair to the output pair, non-inverting,
# a feed-forward capacitance beside it, and pin capacitances per side, from 5 kHz to 20 MHz.
proc admittance_lines {gm input output forward} {
    set lines {}
    for {set i 0} {$i <= 40} {incr i} {
        set frequency [expr {5e3 * pow(4000.0, $i / 40.0)}]
        set omega [expr {2.0 * acos(-1) * $frequency}]
        lappend lines [format "cell_admittance %.9g 0 %.9g 0 0 %.9g %.9g 0 %.9g" $frequency \
            [expr {$omega * $input / 2.0}] [expr {-$gm}] [expr {$omega * $forward}] [expr {$omega * $output / 2.0}]]
    }
    return $lines
}

# IDEAL DECK
test compensation-1.0 {with a lag of 3 ns in every cell, the lead resistors bring the ideal deck back within 0.05 dB up to the edge} -body {
    set spec [lagging_spec 3e-9]
    set elements [dict get [::gmc::synthesis $spec] design elements]
    set folder [file join $scratch ideal]
    set reference [::gmc::compensation::reference $spec $elements $folder]
    set none [::gmc::compensation::deviation [dict replace $spec compensation none] $elements $reference \
        [file join $folder none]]
    set lead [::gmc::compensation::deviation [dict replace $spec compensation lead] $elements $reference \
        [file join $folder lead]]
    list [expr {$none > 1.0}] [expr {$lead < 0.05}] [format %.1f $none]
} -result {1 1 2.7}

# The feed-forward of Gm times 3 ns leads the output current by atan(w 3 ns) over Gm, which is 1.08
# degrees at 1 MHz, and the same deck without it gives none.
test compensation-1.1 {the ideal cell's feed-forward lags by atan(w tau) at 1 MHz} -body {
    set folder [file join $scratch cell]
    file mkdir $folder
    set deck "* one ideal cell with its output shorted\n"
    append deck [lindex [regexp -inline {\.subckt transconductor.*?\.ends\n} \
        [::gmc::deck::gyrator [lagging_spec 3e-9] test [dict get [::gmc::synthesis [lagging_spec 3e-9]] design elements]]] 0]
    append deck "vinput inp inn dc 0 ac 1\nrinput inn 0 1\nvshortp outp 0 0\nvshortn outn 0 0\n"
    append deck "xcell inp inn outp outn transconductor\n"
    append deck ".control\nac lin 1 1meg 1meg\nlet lag = 180 - cph(i(vshortp)) * 180 / pi\n"
    append deck "echo \"lag = \$&lag\"\n.endc\n.end\n"
    write_file [file join $folder cell.sp] $deck
    set run [::gmc::deck::simulate [file join $folder cell.sp] [file join $folder run]]
    regexp -line {^lag = (\S+)} [read_file [file join $run run.log]] -> lag
    expr {abs($lag - atan(2.0 * acos(-1) * 1e6 * 3e-9) * 180.0 / acos(-1)) < 0.001}
} -result 1

# LEAD RESISTORS
# 3 ns on 20 pF a side with 10 pF of it in two MIMs: 3e-9 20e-12 2 / (10e-12)^2 = 1,200 ohm a device.
test compensation-2.0 {a grounded lead resistor carries the pin capacitance beside its MIM} -body {
    format %.1f [::gmc::compensation::grounded_resistance 3e-9 20e-12 10e-12 2]
} -result 1200.0

test compensation-2.1 {a floating lead resistor times its device is the delay} -body {
    format %.1f [::gmc::compensation::floating_resistance 3e-9 5e-12]
} -result 600.0

# The kit's rppd of the written length at typ and 27 C, read by an operating point, within 1% of the
# resistance asked for.
test compensation-2.2 {an rppd of the written length has the resistance asked for} -body {
    set folder [file join $scratch rppd]
    set result {}
    foreach resistance {600 1200 2500} {
        set length [::gmc::compensation::rppd_length $resistance]
        set deck "* rppd of $length um\n.lib cornerRES.lib res_typ\nvdrive a 0 dc 0.1\n"
        append deck "xr a 0 0 rppd w=$::gmc::compensation::width\u l=${length}u\n"
        append deck ".control\nop\nlet ohm = 0.1 / abs(i(vdrive))\necho \"ohm = \$&ohm\"\n.endc\n.end\n"
        write_file [file join $folder $resistance.sp] $deck
        set run [::gmc::deck::simulate [file join $folder $resistance.sp] [file join $folder run$resistance]]
        regexp -line {^ohm = (\S+)} [read_file [file join $run run.log]] -> ohm
        lappend result [expr {abs($ohm / $resistance - 1.0) < 0.01}]
    }
    return $result
} -result {1 1 1}

test compensation-2.3 {a lead resistor under 1 um is refused} -body {
    ::gmc::compensation::rppd_length 300
} -returnCodes error -match glob -result {a lead resistor of 300 ohm would be * um long, under 1 um}

# CHARACTERISATION
test compensation-3.0 {the delay comes from the lag at the ripple edge} -body {
    dict get [::gmc::lpf5::cell_terms [::gmc::lpf5::read_figures [characterisation three 3e-9]] 1.382e6] \
        excess_delay_s
} -result 3.00e-09

test compensation-3.1 {a cell whose Gm leads is refused} -body {
    ::gmc::lpf5::cell_terms [::gmc::lpf5::read_figures [characterisation leading -1e-9]] 1.382e6
} -returnCodes error -match glob -result {Gm leads by * degrees at the ripple edge, which no lead resistor compensates}

foreach {number name extra message} {
    3.2 garbled  {{gm_response 2e7 fifty 22.0}}   {*: unparsed line 'gm_response 2e7 fifty 22.0'}
    3.3 falling  {{gm_response 5e6 49.6 9.0}}     {*: the frequency 5e6 does not rise}
    3.4 zero     {{gm_response 2e7 0 22.0}}       {*: Gm of 0 uS at 2e7 Hz is not positive}
} {
    test compensation-$number "a characterisation with a $name point of Gm against frequency is refused" -body {
        list [catch {::gmc::lpf5::read_figures [characterisation $name 3e-9 $extra]} result] \
            [string match $message $result]
    } -result {1 1}
}

test compensation-3.5 {a characterisation without Gm against frequency is refused} -body {
    set path [characterisation bare 3e-9]
    write_file $path [join [lsearch -all -inline -not [split [read_file $path] \n] gm_response*] \n]
    list [catch {::gmc::lpf5::read_figures $path} result] [string match {*: no Gm against frequency} $result]
} -result {1 1}

test compensation-3.6 {a ripple edge outside the characterised frequencies is refused} -body {
    ::gmc::lpf5::cell_terms [::gmc::lpf5::read_figures [characterisation narrow 3e-9]] 2e7
} -returnCodes error -result {the characterisation has no Gm at 2e+07 Hz}

# MEASURED FILTER
# The filter built from an ideal non-inverting cell against the ideal deck in ngspice, at the deck's own
# frequencies. A crossed pair of the wrong sense or a lost factor of 2 moves the gain by decibels.
test compensation-4.0 {the filter of an ideal measured cell matches the ideal deck within 0.01 dB} -body {
    set spec [dict replace [lagging_spec 0.0] node_loss 0.0 input_capacitance_f 0.0 output_capacitance_f 0.0 \
        compensation none]
    set elements [dict get [::gmc::synthesis $spec] design elements]
    lassign [::gmc::compensation::band_response $spec $elements [file join $scratch measured]] frequencies -
    set run [file join $scratch measured run]
    lassign [::gmc::deck::read_response $run band.txt] frequencies gains
    set points [lmap f $frequencies {list $f [list [list {0.0 0.0} {0.0 0.0}] [list [list -50e-6 0.0] {0.0 0.0}]]}]
    set modelled [::gmc::measured::response $spec $elements $points 0 1e12]
    set largest 0.0
    foreach point $modelled gain $gains {
        set largest [expr {max($largest, abs([lindex $point 1] - $gain))}]
    }
    expr {$largest < 0.01}
} -result 1

# Four pins driven one at a time: a cell whose outputs carry -2 uS per volt on inp and +2 uS on inn has a
# differential Gm of -2 uS, the mean of the two halves, and its inputs draw nothing.
test compensation-4.1 {the differential two-port of a four-pin admittance by hand} -body {
    set y [list [list {0 0} {0 0} {0 0} {0 0}] [list {0 0} {0 0} {0 0} {0 0}] \
        [list {-3e-6 0} {1e-6 0} {0 0} {0 0}] [list {1e-6 0} {-3e-6 0} {0 0} {0 0}]]
    lmap row [::gmc::measured::differential $y] {lmap entry $row {lmap part $entry {format %.3g $part}}}
} -result {{{0 0} {0 0}} {{-2e-06 0} {0 0}}}

foreach {number name extra message} {
    4.2 garbled  {{cell_admittance 2e7 0 1 0 0 fifty 0 0 1}}  {*: unparsed line 'cell_admittance 2e7 0 1 0 0 fifty 0 0 1'}
    4.3 short    {{cell_admittance 2e7 0 1 0 0 -5e-05 0 0}}   {*: unparsed line 'cell_admittance 2e7 0 1 0 0 -5e-05 0 0'}
    4.4 falling  {{cell_admittance 1e6 0 1 0 0 -5e-05 0 0 1}} {*: the frequency 1e6 does not rise}
} {
    test compensation-$number "a characterisation with a $name point of the cell admittance is refused" -body {
        list [catch {::gmc::lpf5::read_figures [characterisation $name 3e-9 $extra]} result] \
            [string match $message $result]
    } -result {1 1}
}

test compensation-4.5 {a characterisation without the cell admittance is refused} -body {
    set path [characterisation no_admittance 3e-9]
    write_file $path [join [lsearch -all -inline -not [split [read_file $path] \n] cell_admittance*] \n]
    list [catch {::gmc::lpf5::read_figures $path} result] [string match {*: no cell admittance} $result]
} -result {1 1}

# Two corners whose cells differ only in their feed-forward: the worse corner sets the ripple and the
# stopband whichever way round they are given.
test compensation-4.6 {the judged ripple and stopband are the worst of the corners in either order} -body {
    set spec [lagging_spec 0.0]
    set elements [dict get [::gmc::synthesis $spec] design elements]
    set plain [::gmc::lpf5::read_figures [characterisation plain 0.0]]
    set fed [::gmc::lpf5::read_figures [characterisation fed 6e-9]]
    set alone_plain [::gmc::measured::judge $spec [dict create a [dict get $plain admittance]] $elements]
    set alone_fed [::gmc::measured::judge $spec [dict create a [dict get $fed admittance]] $elements]
    set one [::gmc::measured::judge $spec [dict create a [dict get $plain admittance] b [dict get $fed admittance]] $elements]
    set two [::gmc::measured::judge $spec [dict create a [dict get $fed admittance] b [dict get $plain admittance]] $elements]
    list [expr {$one eq $two}] \
        [expr {[lindex $one 0] == max([lindex $alone_plain 0], [lindex $alone_fed 0])}] \
        [expr {[lindex $one 1] == min([lindex $alone_plain 1], [lindex $alone_fed 1])}] \
        [expr {[lindex $alone_plain 0] != [lindex $alone_fed 0]}]
} -result {1 1 1 1}

# The better remedy, from comparisons made by hand.
foreach {number lead fitted result} {
    4.7 {0.6 52.0} {0.7 52.0} lead
    4.8 {0.7 52.0} {0.6 52.0} fitted
    4.9 {0.5 50.5} {0.6 52.0} fitted
    4.10 {0.5 50.5} {0.4 50.9} none
    4.11 {0.6 52.0} {Inf -Inf} lead
} {
    test compensation-$number "the better remedy of none at 0.9 dB, lead at $lead and fitted at $fitted" -body {
        ::gmc::compensation::better [dict create fit_stopband_db 51] \
            [dict create none {0.9 53.0} lead $lead fitted $fitted]
    } -result $result
}

# OUT OF REACH
# A curve flat to 0 dB whose 1 dB edge lies at EDGE, from 5 kHz, the start of the characterisation, to
# 20 MHz at 200 points a decade.
proc edge_curve {edge} {
    set corner [expr {$edge / pow(pow(10.0, 0.1) - 1.0, 0.1)}]
    set gains {}
    for {set i 0} {$i <= 1240} {incr i} {
        set frequency [expr {5e3 * pow(10.0, $i / 200.0)}]
        lappend gains [list $frequency [expr {-10.0 * log10(1.0 + pow($frequency / $corner, 10))}]]
    }
    return $gains
}

# The curve starts at half the ripple band's start, so an edge at half the lossless edge scales that
# start onto the band. One 1% under it leaves the band uncovered and one 1% over it covers the band.
test compensation-4.12 {an edge that needs twice the Gm is judged to fail and one just inside is measured} -body {
    set spec [lagging_spec 0.0]
    set half [expr {[::gmc::measured::lossless_edge $spec] / 2.0}]
    set under [::gmc::measured::figures $spec [edge_curve [expr {0.99 * $half}]]]
    set over [::gmc::measured::figures $spec [edge_curve [expr {1.01 * $half}]]]
    list [dict get $under ripple_db] [dict get $under stopband_db] \
        [expr {[dict get $over ripple_db] < 1.0}] [expr {[dict get $over stopband_db] > 0}]
} -result {Inf -Inf 1 1}

# An ideal cell with a floor no design reaches: the fit names no loss and keeps its scan. The design of
# the scan's best stopband then holds a floor set to its own stopband and misses one 0.001 dB over it.
test compensation-4.13 {where no design holds the floor the fit names no loss, and the floor is met just at it} -body {
    set spec [dict replace [lagging_spec 0.0] fit_stopband_db 100]
    set corners [dict create a [dict get [::gmc::lpf5::read_figures [characterisation ideal 0.0]] admittance]]
    lassign [::gmc::measured::fit $spec $corners] loss elements scan
    set best_loss [lindex [lsort -real -decreasing -index 2 $scan] 0 0]
    set design [lindex [::gmc::measured::designs $spec [list $best_loss]] 0]
    set stopband [lindex [::gmc::measured::judge $spec $corners [dict get $design elements]] 1]
    set at [lindex [::gmc::measured::weigh [dict replace $spec fit_stopband_db $stopband] $corners $best_loss $design {}] 1]
    set past [lindex [::gmc::measured::weigh [dict replace $spec fit_stopband_db [expr {$stopband + 0.001}]] \
        $corners $best_loss $design {}] 1]
    list $loss $elements [expr {[llength $scan] > 1}] [expr {[lindex $at 0] == $best_loss}] $past
} -result {{} {} 1 1 {}}

# A cell whose Gm lags by a feed-forward that loads neither node, the lag that a lead resistor cancels:
# the fit takes lead resistors for a share of it, with less ripple than the same elements without them.
# A cell without lag has no lead to share.
test compensation-4.14 {a lagging ideal cell takes lead resistors for a share of its lag and a cell without lag none} -body {
    set spec [dict replace [lagging_spec 3e-9] fit_stopband_db 40]
    set corners [dict create a [dict get [::gmc::lpf5::read_figures [characterisation shared 3e-9]] admittance]]
    lassign [::gmc::measured::fit $spec $corners] loss elements scan share
    lassign [::gmc::measured::shared $spec $share] led remedy
    set with [lindex [::gmc::measured::judge $led $corners $elements $remedy] 0]
    set without [lindex [::gmc::measured::judge $spec $corners $elements] 0]
    set plain [dict replace [lagging_spec 0.0] fit_stopband_db 40]
    set still [dict create a [dict get [::gmc::lpf5::read_figures [characterisation unshared 0.0]] admittance]]
    list [expr {$share > 0}] $remedy [expr {$with < $without}] [lindex [::gmc::measured::fit $plain $still] 3]
} -result {1 lead 1 0}

# A copy of the tool with the lead of the wrong sign, tests/faults/lead_sign.patch, and a specification
# that names the lead.
proc lead_copy {name patched} {
    global root scratch
    set copy [file join $scratch $name]
    file mkdir $copy
    foreach part {bin lib design cells} {
        file copy [file join $root $part] [file join $copy $part]
    }
    if {$patched} {
        exec patch -s -d $copy -p1 < [file join $root tests faults lead_sign.patch]
    }
    set path [file join $copy design lpf5.tcl]
    write_file $path [regsub -line {^compensation .*$} [read_file $path] {compensation lead}]
    set here [pwd]
    cd $copy
    set failed [catch {run_gmc bin/gmc netlist design/lpf5.tcl -characterisation [characterisation $name 3e-9] \
        -out [file join $copy written] -compensation [file join $copy compensation]} result]
    cd $here
    if {$failed} {
        error $result
    }
    lappend result [file exists [file join $copy written lpf5.spice]]
}

test compensation-5.0 {a lead of the wrong sign is refused and no filter is written} -body {
    lassign [lead_copy wrong_sign 1] status output written
    list $status [string match "*the lead compensation leaves the ideal deck * dB from the reference,\
        no nearer than * dB without it" $output] $written
} -result {1 1 0}

test compensation-5.1 {the lead of the right sign passes that check and stops only for want of the other corners} -body {
    lassign [lead_copy right_sign 0] status output written
    list $status [string match "*the lead compensation leaves*" $output] \
        [string match "*no characterisation at *slow.txt, and the fit needs every corner*" $output] $written
} -result {1 0 1 0}

cleanupTests
