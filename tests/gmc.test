package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests gmc]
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

# A copy of design/lpf5.tcl with one key's line replaced, or removed where value is {}.
proc spec_case {name key value} {
    global root scratch
    set lines {}
    set found 0
    foreach line [split [read_file [file join $root design lpf5.tcl]] \n] {
        if {[lindex [split [string trim $line]] 0] eq $key} {
            set found 1
            if {$value eq {}} {
                continue
            }
            set line "$key $value"
        }
        lappend lines $line
    }
    if {!$found} {
        lappend lines "$key $value"
    }
    set path [file join $scratch cases $name.tcl]
    write_file $path [join $lines \n]
    return $path
}

# Runs gmc and returns its exit status and what it printed on stderr.
proc gmc {args} {
    global root
    set status [catch {exec tclsh [file join $root bin gmc] {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            error "gmc did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $output
}

# Runs a step and its deck, and returns the run folder.
proc reference_run {step spec name} {
    global root scratch
    set folder [file join $scratch $name]
    lassign [gmc $step $spec -out $folder] status output
    if {$status} {
        error "gmc $step failed: $output"
    }
    lassign [gmc simulate [file join $folder $step.sp] -out [file join $folder run]] status output
    if {$status} {
        error "gmc simulate failed: $output"
    }
    file join $folder run
}

proc reference {} {
    global root
    set zeros {}
    set response {}
    foreach line [split [read_file [file join $root tests cases ellip_lpf5.txt]] \n] {
        switch -- [lindex $line 0] {
            zero_hz {lappend zeros [lindex $line 1]}
            gain_db {lappend response [lrange $line 1 2]}
        }
    }
    list $zeros $response
}

# Largest gap in dB to scipy from 10 kHz to the ripple edge, after the 6.02 dB of the
# equal terminations.
proc passband_gap {run} {
    lassign [reference] zeros response
    lassign [::gmc::deck::read_response $run] frequencies gains
    if {[llength $frequencies] != [llength $response]} {
        error "ngspice gave [llength $frequencies] points, scipy [llength $response]"
    }
    set gap 0.0
    foreach f $frequencies g $gains pair $response {
        lassign $pair fr gr
        if {abs($f / $fr - 1.0) > 1e-8} {
            error "ngspice frequency $f is not scipy's $fr"
        }
        if {$f <= 1.382e6} {
            set gap [expr {max($gap, abs($g + 20.0 * log10(2.0) - $gr))}]
        }
    }
    return $gap
}

proc zero_gaps {found} {
    lassign [reference] zeros
    if {[llength $found] != [llength $zeros]} {
        return "found [llength $found] zeros: $found"
    }
    lmap f [lsort -real $found] z $zeros {
        expr {abs($f / $z - 1.0) < 0.001 ? "ok" : "$f against $z"}
    }
}

proc notches {run} {
    lassign [::gmc::deck::read_response $run fine.txt] frequencies gains
    ::gmc::measure::notches $frequencies $gains 40.0
}

# Edge and ripple of a run in the specification's terms.
proc figures {run} {
    lassign [::gmc::deck::read_response $run] frequencies gains
    list [::gmc::measure::edge $frequencies $gains 2e6] [::gmc::measure::ripple $frequencies $gains 1e4 1.3e6]
}

# SPECIFICATION ERRORS
# Each bad specification must exit 1 with its message and leave no output folder.
foreach {name key value message} {
    order_two           order           2       {order: 2 is not an odd number of at least 3}
    order_one           order           1       {order: 1 is not an odd number of at least 3}
    order_even          order           4       {order: 4 is not an odd number of at least 3}
    order_fraction      order           5.0     {order: '5.0' is not a whole number}
    ripple_zero         ripple_db       0       {ripple_db: 0.0 is outside 0.01 to 1}
    ripple_negative     ripple_db       -0.01   {ripple_db: -0.01 is outside 0.01 to 1}
    ratio_one           stopband_ratio  1       {stopband_ratio: 1.0 is outside 1.05 to 3}
    ratio_below         stopband_ratio  0.999   {stopband_ratio: 0.999 is outside 1.05 to 3}
    garbled_number      ripple_db       0.5x    {ripple_db: '0.5x' is not a number}
    hex_number          gm_s            0x10    {gm_s: '0x10' is not a number}
    missing_key         gm_s            {}      {gm_s is missing}
    wrong_kit           kit             nokit   {kit: nokit is not a kit this tool knows}
    unknown_key         bandwidth_hz    1e6     {unknown key bandwidth_hz}
    two_values          gm_s            {50e-6 60e-6} {expected a key and one value}
    both_stopbands      stopband_db     54      {give exactly one of stopband_ratio and stopband_db}
    loss_negative       node_loss       -0.001  {node_loss: -0.001 is outside 0 to 0.05}
    loss_high           node_loss       0.051   {node_loss: 0.051 is outside 0 to 0.05}
    replica_five        replica_units   5       {replica_units: 5 is outside 1 to 4}
    window_short        integration_cycles 8    {k = 1.447, outside 1.5 to 3}
    window_long         integration_cycles 17   {k = 3.075, outside 1.5 to 3}
    pins_too_large      output_capacitance_f 5.358e-12 {node l4: the cells' pin capacitance}
} {
    test gmc-1.$name "a specification with $key '$value' is refused" -body {
        set folder [file join $scratch refused $name]
        lassign [gmc gyrator [spec_case $name $key $value] -out $folder] status output
        list $status [string match "*$message*" $output] [file exists $folder]
    } -result {1 1 0}
}

test gmc-1.missing_file {a missing specification is refused} -body {
    lassign [gmc ladder [file join $scratch no_such.tcl] -out [file join $scratch refused missing]] status output
    list $status [string match "*does not exist*" $output] [file exists [file join $scratch refused missing]]
} -result {1 1 0}

test gmc-1.duplicate {a key given twice is refused} -body {
    set path [file join $scratch cases duplicate.tcl]
    write_file $path "[read_file [file join $root design lpf5.tcl]]\norder 5\n"
    lassign [gmc ladder $path -out [file join $scratch refused duplicate]] status output
    list $status [string match "*order is given twice*" $output]
} -result {1 1}

# Just inside each limit the same keys are taken.
foreach {name key value} {
    order_three     order               3
    ripple_small    ripple_db           0.01
    window_low      integration_cycles  9
    window_high     integration_cycles  16
    replica_one     replica_units       1
    pins_large      output_capacitance_f 5.356e-12
} {
    test gmc-1.$name "a specification with $key $value is taken" -body {
        if {$key eq "replica_units"} {
            # One unit needs half the window for the same k.
            set path [spec_case $name $key $value]
            write_file $path [string map {"integration_cycles 12" "integration_cycles 6"} [read_file $path]]
        } else {
            set path [spec_case $name $key $value]
        }
        lindex [gmc gyrator $path -out [file join $scratch taken $name]] 0
    } -result 0
}

# REFERENCE RUNS
test gmc-2.0 {the committed scipy reference is what ellip_reference.py writes} -body {
    set python [file join $root build venv bin python]
    set written [exec $python [file join $root tests reference ellip_reference.py] design/lpf5.tcl]
    expr {"$written\n" eq [read_file [file join $root tests cases ellip_lpf5.txt]]}
} -setup {
    set here [pwd]
    cd $root
} -cleanup {
    cd $here
} -result 1

test gmc-2.1 {the ideal ladder matches scipy within 0.01 dB up to the ripple edge} -body {
    set run [reference_run ladder [file join $root design lpf5.tcl] lossless_ladder]
    expr {[passband_gap $run] < 0.01}
} -result 1

test gmc-2.2 {the ideal ladder's zeros from ngspice's pole-zero analysis match scipy within 0.1%} -body {
    set run [file join $scratch lossless_ladder run]
    zero_gaps [lmap z [::gmc::deck::read_zeros $run] {
        if {[lindex $z 1] <= 0} continue
        expr {[lindex $z 1] / (2.0 * acos(-1))}
    }]
} -result {ok ok}

test gmc-2.3 {the ideal ladder's notches match scipy's zeros within 0.1%} -body {
    zero_gaps [notches [file join $scratch lossless_ladder run]]
} -result {ok ok}

test gmc-2.4 {the ideal Gm-C form matches scipy within 0.01 dB up to the ripple edge} -body {
    set run [reference_run gyrator [file join $root design lpf5.tcl] lossless_gyrator]
    expr {[passband_gap $run] < 0.01}
} -result 1

test gmc-2.5 {the ideal Gm-C form's notches match scipy's zeros within 0.1%} -body {
    zero_gaps [notches [file join $scratch lossless_gyrator run]]
} -result {ok ok}

test gmc-2.6 {a stopband given in dB gives the stopband ratio of the same prototype} -body {
    set path [spec_case stopband_db stopband_ratio {}]
    write_file $path "[read_file $path]\nstopband_db 54.312398592\n"
    format %.6f [::gmc::spec::stopband_ratio [::gmc::spec::read $path]]
} -result 1.600000

# NODE LOSS
# The predistorted Gm-C form with d Gm on every node must land on the lossless edge and ripple.
# Without predistortion the same loss must miss, or the comparison has no teeth.
foreach loss {0.01 0.03} {
    test gmc-3.predistorted_$loss "the predistorted Gm-C form with a node loss of $loss lands on the lossless response" -body {
        lassign [figures [file join $scratch lossless_gyrator run]] edge ripple
        set run [reference_run gyrator [spec_case loss_$loss node_loss $loss] lossy_$loss]
        lassign [figures $run] lossy_edge lossy_ripple
        list [expr {abs($lossy_edge / $edge - 1.0) < 0.005}] [expr {abs($lossy_ripple - $ripple) < 0.05}]
    } -result {1 1}

    test gmc-3.plain_$loss "the plain Gm-C form with a node loss of $loss misses the lossless edge" -body {
        lassign [figures [file join $scratch lossless_gyrator run]] edge ripple
        set deck [read_file [file join $scratch lossless_gyrator gyrator.sp]]
        set resistance [expr {1.0 / (2.0 * $loss * 50e-6)}]
        set lossy {}
        foreach line [split $deck \n] {
            append lossy $line \n
            if {[regexp {^c([nl][0-9]+[pn]) (\S+) 0 } $line -> name node]} {
                append lossy "r$name $node 0 $resistance\n"
            }
        }
        set folder [file join $scratch plain_$loss]
        write_file [file join $folder gyrator.sp] $lossy
        lassign [gmc simulate [file join $folder gyrator.sp] -out [file join $folder run]] status output
        lassign [figures [file join $folder run]] lossy_edge lossy_ripple
        expr {abs($lossy_edge / $edge - 1.0) > 0.005}
    } -result 1
}

# HAND CALCULATIONS
test gmc-4.0 {one unit of capacitance and node n1's pair per side, by hand} -body {
    set spec [::gmc::spec::read [file join $root design lpf5.tcl]]
    set unit [::gmc::gyrator::unit $spec]
    set row [lindex [::gmc::gyrator::table $spec {C1 1.58889 L2 1.11827 C2 0.14072 C3 2.16779 L4 0.93034 C4 0.38809 C5 1.39003}] 0]
    # 50 uS / (2 pi 1.382 MHz) = 5.7581 pF; n1 takes 2 x 1.58889 x 5.7581 pF = 18.298 pF a side.
    list [format %.4e $unit] [format %.4e [dict get $row per_side]]
} -result {5.7581e-12 1.8298e-11}

test gmc-4.1 {pin capacitance comes off each grounded pair by the cells on the node} -body {
    set spec [::gmc::spec::read [file join $root design lpf5.tcl]]
    dict set spec input_capacitance_f 0.1e-12
    dict set spec output_capacitance_f 0.2e-12
    set row [lindex [::gmc::gyrator::table $spec {C1 1.58889 L2 1.11827 C2 0.14072 C3 2.16779 L4 0.93034 C4 0.38809 C5 1.39003}] 0]
    # n1 has two cell inputs and three cell outputs: 0.2 pF + 0.6 pF.
    list [dict get $row inputs] [dict get $row outputs] [format %.4e [dict get $row parasitic]] \
        [format %.4e [dict get $row mim]]
} -result {2 3 8.0000e-13 1.7498e-11}

test gmc-4.2 {replica k with its half step and its leak correction, by hand} -body {
    set spec [::gmc::spec::read [file join $root design lpf5.tcl]]
    dict set spec node_loss 0.01
    set replica [::gmc::gyrator::replica $spec]
    # 2 pi x 1.382 MHz x 0.5 us / 2 = 2.17084; x 1.0125 = 2.19798;
    # (1 - exp(-0.01 x 2.19798)) / 0.01 = (1 - 0.978260) / 0.01 = 2.17400.
    lmap key {k_nominal k_stepped k_threshold} {format %.5f [dict get $replica $key]}
} -result {2.17084 2.19798 2.17400}

test gmc-4.3 {the Gm-C form has eleven transconductors for the fifth order} -body {
    llength [::gmc::gyrator::cells {C1 1 L2 1 C2 1 C3 1 L4 1 C4 1 C5 1}]
} -result 11

# MEASUREMENTS
test gmc-5.0 {the edge is interpolated at 1 dB under the maximum} -body {
    ::gmc::measure::edge {1 2 3 4} {0 -0.5 -2 -3} 3.5
} -result 2.3333333333333335

test gmc-5.1 {a curve that falls just past 1 dB only after the ceiling has no edge} -body {
    ::gmc::measure::edge {1 2 3 4 5} {0 -0.5 -0.99 -0.999 -1.01} 4
} -returnCodes error -result {gain stays within 1 dB of its maximum up to 4}

test gmc-5.2 {a curve that falls just past 1 dB before the ceiling has an edge} -body {
    format %.4f [::gmc::measure::edge {1 2 3 4 5} {0 -0.5 -0.99 -1.01 -2} 4.5]
} -result 3.5000

test gmc-5.3 {the edge takes the maximum wherever it lies, in either order} -body {
    list [format %.3f [::gmc::measure::edge {1 2 3 4} {-0.5 0 -0.8 -1.2} 4]] \
        [format %.3f [::gmc::measure::edge {1 2 3 4} {0 -0.5 -0.8 -1.2} 4]]
} -result {3.500 3.500}

test gmc-5.4 {ripple is the peak to peak over the band, whichever comes first} -body {
    list [::gmc::measure::ripple {1 2 3 4} {0 -0.5 -0.25 -9} 1 3] [::gmc::measure::ripple {1 2 3 4} {-0.5 0 -0.25 -9} 1 3]
} -result {0.5 0.5}

test gmc-5.5 {a response that stops short of the band is refused} -body {
    ::gmc::measure::ripple {1 2 3} {0 -0.1 -0.2} 1 3.5
} -returnCodes error -result {response from 1 to 3 does not cover 1 to 3.5}

test gmc-5.6 {a garbled gain is refused} -body {
    ::gmc::measure::ripple {1 2 3} {0 -0.1x -0.2} 1 3
} -returnCodes error -result {response point '2 -0.1x' is not a pair of numbers}

test gmc-5.7 {a curve of unequal lists is refused} -body {
    ::gmc::measure::edge {1 2 3} {0 -0.1} 3
} -returnCodes error -result {response has 3 frequencies but 2 gains}

test gmc-5.8 {frequencies that do not rise are refused} -body {
    ::gmc::measure::edge {1 3 2} {0 -0.1 -2} 3
} -returnCodes error -result {response frequencies do not rise at 2}

test gmc-5.9 {stopband attenuation is the least over the band, in either order} -body {
    list [::gmc::measure::stopband {1 2 3 4} {0 -60 -55 -70} 2 4 0] [::gmc::measure::stopband {1 2 3 4} {0 -55 -60 -70} 2 4 0]
} -result {55 55}

test gmc-5.10 {notches are found only past the depth and placed between samples} -body {
    set frequencies {1 2 3 4 5 6 7}
    set gains {0 -30 -39 -30 -50 -61 -50}
    list [llength [::gmc::measure::notches $frequencies $gains 40]] [format %.3f [lindex [::gmc::measure::notches $frequencies $gains 40] 0]]
} -result {1 6.000}

test gmc-5.11 {a missing response file is an error} -body {
    ::gmc::deck::read_response [file join $scratch nowhere]
} -returnCodes error -match glob -result {no response.txt in *}

test gmc-5.12 {a garbled response file is an error} -body {
    write_file [file join $scratch garbled response.txt] " 1.0e4 -6.02\n 2.0e4 -6.03 extra\n"
    ::gmc::deck::read_response [file join $scratch garbled]
} -returnCodes error -match glob -result {*unparsed line*}

test gmc-5.13 {a zeros file without a zero is an error} -body {
    write_file [file join $scratch nozero zeros.txt] "pole(1) = -1.0,0.0\n"
    ::gmc::deck::read_zeros [file join $scratch nozero]
} -returnCodes error -match glob -result {*holds no zero}

cleanupTests
