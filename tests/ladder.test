package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests ladder]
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

proc gmc {args} {
    global root
    set status [catch {exec tclsh [file join $root bin gmc] {*}$args 2>@1} output options]
    if {$status} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "gmc did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $output
}

# SCIPY REFERENCE
# Each point holds its stopband ratio and attenuation, scipy's stopband floor, its last stopband
# maximum, its zeros and its gain at 201 passband frequencies, all with the ripple edge at 1 MHz.
proc reference {grid} {
    global root scratch
    set python [file join $root build venv bin python]
    set text [exec $python [file join $root tests reference ladder_grid.py] $grid]
    write_file [file join $scratch reference.txt] $text
    set points {}
    foreach line [split $text \n] {
        switch -- [lindex $line 0] {
            point {
                lassign $line - name ratio attenuation floor last_peak
                dict set points $name [dict create ratio $ratio attenuation $attenuation floor $floor \
                    last_peak $last_peak zeros {} gains {}]
            }
            zero {
                dict with points [lindex $line 1] {lappend zeros [lindex $line 2]}
            }
            gain {
                dict with points [lindex $line 1] {lappend gains [lrange $line 2 3]}
            }
            {} - # {}
            default {
                error "reference: unparsed line '$line'"
            }
        }
    }
    return $points
}

proc grid {path} {
    set points {}
    foreach line [split [read_file $path] \n] {
        if {[string trim $line] eq {}} {
            continue
        }
        if {[llength $line] != 5} {
            error "$path: unparsed line '$line'"
        }
        lappend points $line
    }
    return $points
}

# A copy of design/lpf5.tcl with keys replaced, added, or removed where the value is {}.
proc write_spec {name keys} {
    global root scratch
    set lines {}
    foreach text [split [read_file [file join $root design lpf5.tcl]] \n] {
        set word [lindex [split [string trim $text]] 0]
        if {[dict exists $keys $word]} {
            if {[dict get $keys $word] eq {}} {
                dict unset keys $word
                continue
            }
            set text "$word [dict get $keys $word]"
            dict unset keys $word
        }
        lappend lines $text
    }
    dict for {word value} $keys {
        if {$value ne {}} {
            lappend lines "$word $value"
        }
    }
    set path [file join $scratch $name spec.tcl]
    write_file $path [join $lines \n]\n
    return $path
}

# The point's filter with its ripple edge at 1 MHz, the edge ceiling under the first zero and
# the stopband from its edge past its last maximum.
proc grid_spec {line reference} {
    lassign $line name order ripple key value
    set first [lindex [dict get $reference zeros] 0]
    write_spec $name [dict create order $order ripple_db $ripple stopband_ratio {} stopband_db {} \
        ripple_edge_hz 1e6 ripple_from_hz 1e4 ripple_to_hz 1e6 edge_below_hz [format %.9g [expr {0.999 * $first}]] \
        stopband_from_hz [format %.9g [expr {[dict get $reference ratio] * 1e6}]] \
        stopband_to_hz [format %.9g [expr {3.0 * [dict get $reference last_peak]}]] $key $value]
}

# The ladder deck of gmc with its analyses replaced: the passband at the reference's
# frequencies, 401 points across 0.1% about each reference zero, and the stopband from the
# first zero up at 20,000 points a decade.
proc grid_deck {folder reference} {
    set text [read_file [file join $folder ladder.sp]]
    if {![regexp -line {^rload (\S+) 0 } $text -> last]} {
        error "[file join $folder ladder.sp] has no load resistor"
    }
    set text [string range $text 0 [expr {[string first ".control" $text] - 1}]]
    append text ".control\nset numdgt=12\nac dec 100 1e4 1e6\nlet gain = db(v($last))\nwrdata passband.txt gain\n"
    set index 0
    foreach zero [dict get $reference zeros] {
        incr index
        append text "ac lin 401 [format %.12g [expr {$zero * (1.0 - 5e-4)}]] [format %.12g [expr {$zero * (1.0 + 5e-4)}]]\n"
        append text "let size = mag(v($last))\nwrdata zero$index.txt size\n"
    }
    set first [lindex [dict get $reference zeros] 0]
    append text "ac dec 20000 [format %.12g $first] [format %.12g [expr {3.0 * [dict get $reference last_peak]}]]\n"
    append text "let gain = db(v($last))\nwrdata stopband.txt gain\n.endc\n.end\n"
    write_file [file join $folder grid.sp] $text
    ::gmc::deck::simulate [file join $folder grid.sp] [file join $folder run]
}

# Passband gap in dB after the 6.02 dB of the equal terminations, the largest relative zero
# error, and the floor gap in dB.
proc grid_figures {run reference} {
    lassign [::gmc::deck::read_response $run passband.txt] frequencies gains
    set expected [dict get $reference gains]
    if {[llength $frequencies] != [llength $expected]} {
        error "ngspice gave [llength $frequencies] passband points, scipy [llength $expected]"
    }
    set passband 0.0
    foreach f $frequencies g $gains pair $expected {
        lassign $pair fr gr
        if {abs($f / $fr - 1.0) > 1e-8} {
            error "ngspice frequency $f is not scipy's $fr"
        }
        set passband [expr {max($passband, abs($g + 20.0 * log10(2.0) - $gr))}]
    }
    set zeros 0.0
    set index 0
    foreach zero [dict get $reference zeros] {
        incr index
        set found [::gmc::measure::null {*}[::gmc::deck::read_response $run zero$index.txt]]
        set zeros [expr {max($zeros, abs($found / $zero - 1.0))}]
    }
    lassign [::gmc::deck::read_response $run stopband.txt] frequencies gains
    set peaks [::gmc::measure::peaks $frequencies $gains]
    if {[llength $peaks] != [llength [dict get $reference zeros]]} {
        error "the stopband has [llength $peaks] maxima past its first zero, not one after each zero"
    }
    set floor [expr {[::gmc::measure::floor $frequencies $gains] + 20.0 * log10(2.0)}]
    list $passband $zeros [expr {abs($floor - [dict get $reference floor])}]
}

# The limits of the grid comparison: 1e-3 dB in the passband, 0.01% on every zero, 0.05 dB
# on the stopband floor.
proc grid_misses {figures} {
    lassign $figures passband zeros floor
    set misses {}
    if {$passband > 1e-3} {
        lappend misses "passband off by [format %.3g $passband] dB"
    }
    if {$zeros > 1e-4} {
        lappend misses "a zero off by [format %.3g [expr {100.0 * $zeros}]]%"
    }
    if {$floor > 0.05} {
        lappend misses "floor off by [format %.3g $floor] dB"
    }
    return $misses
}

# COMPARISON LIMITS
test ladder-1.0 {figures just inside every limit pass} -body {
    grid_misses {0.00099 0.000099 0.049}
} -result {}

test ladder-1.1 {figures just past each limit fail, each on its own} -body {
    list [llength [grid_misses {0.00101 0 0}]] [llength [grid_misses {0 0.000101 0}]] [llength [grid_misses {0 0 0.051}]]
} -result {1 1 1}

test ladder-1.2 {the floor is the largest maximum, in either order, placed by its parabola} -body {
    list [::gmc::measure::floor {1 2 3 4 5 6 7} {-60 -50 -60 -90 -60 -45 -60}] \
        [::gmc::measure::floor {1 2 3 4 5 6 7} {-60 -45 -60 -90 -60 -50 -60}] \
        [format %.4f [::gmc::measure::floor {1 2 3 4} {-60 -50 -52 -90}]]
} -result {-45.0 -45.0 -49.3333}

test ladder-1.3 {a sweep without a maximum has no floor} -body {
    ::gmc::measure::floor {1 2 3} {-60 -70 -80}
} -returnCodes error -result {response has no maximum inside its sweep}

test ladder-1.4 {a null at either end of its sweep is refused} -body {
    list [catch {::gmc::measure::null {1 2 3} {0.1 0.2 0.3}} first] $first \
        [catch {::gmc::measure::null {1 2 3} {0.3 0.2 0.1}} last] $last \
        [::gmc::measure::null {1 2 3 4} {0.3 0.1 0.2 0.4}] [::gmc::measure::null {1 2 3 4} {0.4 0.2 0.1 0.3}]
} -result {1 {the least magnitude lies at the end of the sweep, at 1} 1 {the least magnitude lies at the end of the sweep, at 3} 2 3}

test ladder-1.5 {a garbled null sweep is refused} -body {
    ::gmc::measure::null {1 2 3} {0.3 nan 0.2}
} -returnCodes error -result {response point '2 nan' is not a pair of numbers}

test ladder-1.6 {a garbled grid line is refused} -body {
    write_file [file join $scratch garbled.txt] "n5 5 0.5 stopband_ratio\n"
    grid [file join $scratch garbled.txt]
} -returnCodes error -match glob -result {*unparsed line 'n5 5 0.5 stopband_ratio'}

# SYNTHESIS
test ladder-2.0 {every order of three positions, the descending one first} -body {
    set orders [::gmc::ladder::orders 3]
    list [llength $orders] [llength [lsort -unique $orders]] [lindex $orders 0]
} -result {6 6 {0 1 2}}

test ladder-2.1 {where the descending order has a negative element, another order with all elements positive is taken} -body {
    set prototype [::gmc::elliptic::prototype 7 0.01 [expr {1.0 / 1.07}]]
    set zeros [lsort -real -decreasing [dict get $prototype transmission_zeros]]
    set descending [::gmc::ladder::extract $prototype $zeros]
    set elements [::gmc::ladder::synthesise $prototype]
    list [expr {[tcl::mathfunc::min {*}[dict values $descending]] < 0}] \
        [expr {[tcl::mathfunc::min {*}[dict values $elements]] > 0}] [llength [dict keys $elements]]
} -result {1 1 10}

test ladder-2.2 {a fifth order with 0.02 dB and a stopband edge at 1.07 is refused in both orders of its zeros} -body {
    set prototype [::gmc::elliptic::prototype 5 0.02 [expr {1.0 / 1.07}]]
    ::gmc::ladder::synthesise $prototype
} -returnCodes error -result {no order of the 2 transmission zeros along the ladder gives positive elements (all 2 tried), so this specification has no minimum-inductor ladder}

test ladder-2.6 {of the designs with positive elements the least spread is taken, in either order} -body {
    set wide {C1 1.0 L2 8.0 C2 0.5}
    set narrow {C1 1.0 L2 2.0 C2 0.5}
    set negative {C1 1.0 L2 1.1 C2 -0.1}
    list [::gmc::ladder::least_spread [list $wide $narrow $negative]] [::gmc::ladder::least_spread [list $negative $narrow $wide]] \
        [::gmc::ladder::least_spread [list $negative]]
} -result {{C1 1.0 L2 2.0 C2 0.5} {C1 1.0 L2 2.0 C2 0.5} {}}

test ladder-2.7 {the eleventh order with 0.01 dB and 1.05 takes the order of zeros with the least spread of all that are positive} -body {
    set prototype [::gmc::elliptic::prototype 11 0.01 [expr {1.0 / 1.05}]]
    set zeros [lsort -real -decreasing [dict get $prototype transmission_zeros]]
    set spreads {}
    foreach order [::gmc::ladder::orders 5] {
        set values [dict values [::gmc::ladder::extract $prototype [lmap position $order {lindex $zeros $position}]]]
        if {[tcl::mathfunc::min {*}$values] > 0} {
            lappend spreads [expr {[tcl::mathfunc::max {*}$values] / [tcl::mathfunc::min {*}$values]}]
        }
    }
    set values [dict values [::gmc::ladder::synthesise $prototype]]
    list [llength $spreads] [expr {abs([tcl::mathfunc::max {*}$values] / [tcl::mathfunc::min {*}$values] \
        - [tcl::mathfunc::min {*}$spreads]) < 1e-9}]
} -result {36 1}

test ladder-2.3 {fixed point keeps a double exactly and rounds a product at its last place} -body {
    set third [::gmc::fixed::div [::gmc::fixed::one] [::gmc::fixed::from_double 3.0]]
    list [::gmc::fixed::to_double [::gmc::fixed::from_double -0.1]] [::gmc::fixed::to_double [::gmc::fixed::from_double 6.02e-23]] \
        [::gmc::fixed::to_double [::gmc::fixed::mul $third [::gmc::fixed::from_double 3.0]]] \
        [::gmc::fixed::to_double [::gmc::fixed::sqrt [::gmc::fixed::from_double 2.0]]]
} -result {-0.1 6.02e-23 1.0 1.4142135623730951}

test ladder-2.4 {a garbled number does not enter fixed point} -body {
    ::gmc::fixed::from_double 1.0x
} -returnCodes error -result {'1.0x' is not a finite number}

test ladder-2.5 {polishing from guesses that are not one per root fails} -body {
    ::gmc::fixed::polish [list [::gmc::fixed::one] 0 [::gmc::fixed::one]] {{0.0 1.0}}
} -returnCodes error -result {a polynomial of degree 2 needs 2 guesses, not 1}

# RANGE
# Just past each end of the range, gmc ladder must exit 1 with its message and write nothing.
foreach {name keys message} {
    order_thirteen      {order 13}      {order: 13 is above 11, the highest that gmc synthesises}
    order_even          {order 6}       {order: 6 is not an odd number of at least 3}
    ripple_fine         {ripple_db 0.005} {ripple_db: 0.005 is outside 0.01 to 1}
    ripple_coarse       {ripple_db 1.01}  {ripple_db: 1.01 is outside 0.01 to 1}
    ratio_sharp         {stopband_ratio 1.04} {stopband_ratio: 1.04 is outside 1.05 to 3}
    ratio_wide          {stopband_ratio 3.01} {stopband_ratio: 3.01 is outside 1.05 to 3}
    attenuation_deep    {stopband_ratio {} stopband_db 101} {stopband_db: 101.0 is outside 0 to 100}
    ratio_too_deep      {order 9 stopband_ratio 3} {stopband_ratio 3.0 at order 9 gives 170.80 dB of stopband attenuation, above 100 dB}
    attenuation_sharp   {order 9 stopband_ratio {} stopband_db 20} {stopband_db 20.0 at order 9 needs a stopband edge of 1.0007 times the ripple edge, outside 1.05 to 3}
    attenuation_wide    {order 3 ripple_db 1 stopband_ratio {} stopband_db 47} {stopband_db 47.0 at order 3 needs a stopband edge of 3.1014 times the ripple edge, outside 1.05 to 3}
} {
    test ladder-2.refused_$name "a specification with $keys is refused" -body {
        set folder [file join $scratch refused $name]
        lassign [gmc ladder [write_spec refused_$name $keys] -out $folder] status output
        list $status [string match "*$message*" $output] [file exists $folder]
    } -result {1 1 0}
}

# GRID
# Each point of tests/cases/ladder_grid.txt goes through gmc ladder as a user would run it, and
# the ideal ladder it writes is run in ngspice against scipy. The time of each synthesis goes to
# build/tests/ladder/times.txt.
set grid_file [file join $root tests cases ladder_grid.txt]
set grid_points [grid $grid_file]
if {[catch {reference $grid_file} references]} {
    set references {}
    set reference_error $references
}
set times {}
foreach line $grid_points {
    set name [lindex $line 0]
    test ladder-3.$name "gmc ladder realises $name and its ideal ladder matches scipy" -body {
        if {![dict exists $references $name]} {
            error "no scipy reference for $name: [expr {[info exists reference_error] ? $reference_error : {}}]"
        }
        set reference [dict get $references $name]
        set folder [file join $scratch $name]
        set start [clock milliseconds]
        lassign [gmc ladder [grid_spec $line $reference] -out $folder] status output
        lappend times $name [expr {[clock milliseconds] - $start}] $status
        if {$status} {
            error "gmc ladder refused $name: $output"
        }
        grid_misses [grid_figures [grid_deck $folder $reference] $reference]
    } -result {}
}
write_file [file join $scratch times.txt] [join [lmap {name time status} $times {format "%-20s %6d ms %s" $name $time $status}] \n]\n

test ladder-4.0 {the grid holds at least 40 points, with orders 9 and 11 among them} -body {
    set orders [lmap line $grid_points {lindex $line 1}]
    list [expr {[llength $grid_points] >= 40}] [expr {9 in $orders}] [expr {11 in $orders}]
} -result {1 1 1}

cleanupTests
