namespace eval ::gmc::measured {
    # Edge of the lossless design for each specification, kept once computed.
    variable edges
}

# CELL ADMITTANCE
# The characterisation drives each pin of a second gm_cell in turn, inp, inn, outp and outn, with
# the other three held, and writes admittanceJ.txt for pin J: the frequency, then the real and
# imaginary current into each pin. The cell is symmetric, so its differential two-port, input pair
# and output pair, is all that the differential filter sees. Each point is the frequency and the
# two-port {{in in} {in out}} {{out in} {out out}}, each entry a real and an imaginary part.
proc ::gmc::measured::read_admittance {folder} {
    set columns {}
    for {set pin 1} {$pin <= 4} {incr pin} {
        set path [file join $folder admittance$pin.txt]
        set text [::gmc::deck::read_result $folder admittance$pin.txt]
        set rows {}
        foreach line [split [string trim $text] \n] {
            if {[llength $line] != 9 || ![numbers $line]} {
                error "$path: unparsed line '$line'"
            }
            lappend rows $line
        }
        if {[llength $rows] < 2} {
            error "$path: no admittance"
        }
        lappend columns $rows
    }
    set points {}
    foreach one [lindex $columns 0] two [lindex $columns 1] three [lindex $columns 2] four [lindex $columns 3] {
        set frequency [lindex $one 0]
        foreach row [list $two $three $four] {
            if {$row eq {} || abs([lindex $row 0] / $frequency - 1.0) > 1e-9} {
                error "$folder: the four admittance files do not share their frequencies"
            }
        }
        # y(i j) is the current into pin i per volt on pin j.
        set y {}
        for {set i 0} {$i < 4} {incr i} {
            set row {}
            foreach column [list $one $two $three $four] {
                lappend row [lrange $column [expr {1 + 2 * $i}] [expr {2 + 2 * $i}]]
            }
            lappend y $row
        }
        lappend points [list $frequency [differential $y]]
    }
    return $points
}

proc ::gmc::measured::numbers {values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            return 0
        }
    }
    return 1
}

# A point as the nine numbers of a characterisation line, and back.
proc ::gmc::measured::line {point} {
    lassign $point frequency two_port
    set values [list [format %.9g $frequency]]
    foreach row $two_port {
        foreach entry $row {
            foreach part $entry {
                lappend values [format %.9g $part]
            }
        }
    }
    return $values
}

proc ::gmc::measured::point {values} {
    lassign $values frequency a b c d e f g h
    list $frequency [list [list [list $a $b] [list $c $d]] [list [list $e $f] [list $g $h]]]
}

# Differential two-port {{in in} {in out}} {{out in} {out out}} of the four-pin admittance, each the
# half difference of the currents of a pair per volt across the other pair.
proc ::gmc::measured::differential {y} {
    set result {}
    foreach a {0 2} {
        set row {}
        foreach b {0 2} {
            set re 0.0
            set im 0.0
            foreach {i si} [list $a 1.0 [expr {$a + 1}] -1.0] {
                foreach {j sj} [list $b 1.0 [expr {$b + 1}] -1.0] {
                    lassign [lindex $y $i $j] yr yi
                    set re [expr {$re + $si * $sj * $yr / 4.0}]
                    set im [expr {$im + $si * $sj * $yi / 4.0}]
                }
            }
            lappend row [list $re $im]
        }
        lappend result $row
    }
    return $result
}

# FILTER RESPONSE
# Differential gain in dB of the Gm-C ladder built from the measured cell, at each point of the
# characterisation between from_hz and to_hz. Every pair adds jwC/2 of differential admittance per farad
# on a side, a lead resistor in series with each MIM where the specification asks for it, and the
# load sits on the last node.
proc ::gmc::measured::response {spec elements points from_hz to_hz} {
    set nodes [::gmc::gyrator::nodes $elements]
    set index {}
    foreach node $nodes {
        dict set index $node [dict size $index]
    }
    set size [llength $nodes]
    set last [lindex $nodes end]
    set delay [dict get $spec excess_delay_s]
    set lead [expr {[dict get $spec compensation] eq "lead" && $delay > 0}]
    set grounded {}
    foreach row [::gmc::gyrator::table $spec $elements] {
        lassign [::gmc::lpf5::mim_devices [dict get $row mim]] count width drawn
        set resistance 0.0
        if {$lead} {
            set resistance [::gmc::compensation::grounded_resistance $delay \
                [expr {$drawn + [dict get $row parasitic]}] $drawn $count]
        }
        set extra [expr {[dict get $row node] eq $last ? [dict get $spec load_capacitance_f] : 0.0}]
        lappend grounded [list [dict get $row node] $count [expr {$drawn / $count}] $resistance $extra]
    }
    set unit [::gmc::gyrator::unit $spec]
    set floating {}
    foreach bridge [::gmc::gyrator::bridges $elements] {
        lassign $bridge name left right value
        lassign [::gmc::lpf5::mim_devices [expr {2.0 * $value * $unit}]] count width drawn
        set resistance [expr {$lead ? [::gmc::compensation::floating_resistance $delay [expr {$drawn / $count}]] : 0.0}]
        lappend floating [list $left $right $count [expr {$drawn / $count}] $resistance]
    }
    set cells [::gmc::gyrator::cells $elements]
    set gains {}
    foreach point $points {
        lassign $point frequency cell
        if {$frequency < $from_hz || $frequency > $to_hz} {
            continue
        }
        set omega [expr {2.0 * acos(-1) * $frequency}]
        set matrix [lrepeat $size [lrepeat $size {0.0 0.0}]]
        set source [lrepeat $size {0.0 0.0}]
        foreach entry $grounded {
            lassign $entry node count capacitance resistance extra
            set y [scale [series $omega $capacitance $resistance] [expr {$count / 2.0}]]
            set y [::gmc::poly::cadd $y [list 0.0 [expr {$omega * $extra / 2.0}]]]
            set k [dict get $index $node]
            lset matrix $k $k [::gmc::poly::cadd [lindex $matrix $k $k] $y]
        }
        foreach entry $floating {
            lassign $entry left right count capacitance resistance
            set y [scale [series $omega $capacitance $resistance] [expr {$count / 2.0}]]
            set a [dict get $index $left]
            set b [dict get $index $right]
            lset matrix $a $a [::gmc::poly::cadd [lindex $matrix $a $a] $y]
            lset matrix $b $b [::gmc::poly::cadd [lindex $matrix $b $b] $y]
            lset matrix $a $b [::gmc::poly::csub [lindex $matrix $a $b] $y]
            lset matrix $b $a [::gmc::poly::csub [lindex $matrix $b $a] $y]
        }
        # gm_cell is non-inverting, so a model cell of sign - has its input pair crossed.
        foreach entry $cells {
            lassign $entry name from to sign
            set input_sign [expr {$sign eq "-" ? -1.0 : 1.0}]
            set ports [list [list $from $input_sign] [list $to 1.0]]
            foreach a {0 1} {
                lassign [lindex $ports $a] row_node row_sign
                if {$row_node eq "in"} {
                    continue
                }
                set r [dict get $index $row_node]
                foreach b {0 1} {
                    lassign [lindex $ports $b] column_node column_sign
                    set y [scale [lindex $cell $a $b] [expr {$row_sign * $column_sign}]]
                    if {$column_node eq "in"} {
                        lset source $r [::gmc::poly::csub [lindex $source $r] $y]
                    } else {
                        set c [dict get $index $column_node]
                        lset matrix $r $c [::gmc::poly::cadd [lindex $matrix $r $c] $y]
                    }
                }
            }
        }
        set solution [solve $matrix $source]
        lassign [lindex $solution end] re im
        lappend gains [list $frequency [expr {10.0 * log10($re * $re + $im * $im)}]]
    }
    return $gains
}

proc ::gmc::measured::series {omega capacitance resistance} {
    # jwC / (1 + jwRC)
    set x [expr {$omega * $resistance * $capacitance}]
    set d [expr {1.0 + $x * $x}]
    list [expr {$omega * $capacitance * $x / $d}] [expr {$omega * $capacitance / $d}]
}

proc ::gmc::measured::scale {a factor} {
    list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]
}

# Complex Gaussian elimination with partial pivoting.
proc ::gmc::measured::solve {matrix vector} {
    set size [llength $vector]
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {[::gmc::poly::cabs [lindex $matrix $i $k]] > [::gmc::poly::cabs [lindex $matrix $pivot $k]]} {
                set pivot $i
            }
        }
        if {[::gmc::poly::cabs [lindex $matrix $pivot $k]] == 0.0} {
            error "the filter's nodal matrix is singular"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [::gmc::poly::cdiv [lindex $matrix $i $k] [lindex $matrix $k $k]]
            for {set j $k} {$j < $size} {incr j} {
                set product [::gmc::poly::cmul $factor [lindex $matrix $k $j]]
                lset matrix $i $j [::gmc::poly::csub [lindex $matrix $i $j] $product]
            }
            lset vector $i [::gmc::poly::csub [lindex $vector $i] [::gmc::poly::cmul $factor [lindex $vector $k]]]
        }
    }
    set result [lrepeat $size {0.0 0.0}]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [::gmc::poly::csub $sum [::gmc::poly::cmul [lindex $matrix $i $j] [lindex $result $j]]]
        }
        lset result $i [::gmc::poly::cdiv $sum [lindex $matrix $i $i]]
    }
    return $result
}


# FILTER FIGURES
# Edge, ripple and stopband as the best bench reads them. The bench retunes Gm until the edge lies
# at the lossless design's, so the frequencies are scaled to put the edge there first.
proc ::gmc::measured::figures {spec gains} {
    set frequencies [lmap point $gains {lindex $point 0}]
    set values [lmap point $gains {lindex $point 1}]
    set target [lossless_edge $spec]
    set ceiling [dict get $spec edge_below_hz]
    set edge [::gmc::measure::edge $frequencies $values $ceiling]
    set scale [expr {$target / $edge}]
    set frequencies [lmap f $frequencies {expr {$f * $scale}}]
    # The characterisation starts at half the ripple band's start, so a filter that no longer covers
    # the band needs twice its Gm for the edge, which no code reaches. It is judged to fail.
    if {[lindex $frequencies 0] > [dict get $spec ripple_from_hz]} {
        return [dict create edge_hz $edge ripple_db Inf stopband_db -Inf]
    }
    set peak -Inf
    foreach f $frequencies g $values {
        if {$f <= $ceiling} {
            set peak [expr {max($peak, $g)}]
        }
    }
    dict create edge_hz $edge \
        ripple_db [::gmc::measure::ripple $frequencies $values [dict get $spec ripple_from_hz] [dict get $spec ripple_to_hz]] \
        stopband_db [::gmc::measure::stopband $frequencies $values [dict get $spec stopband_from_hz] \
            [lindex $frequencies end] $peak]
}

proc ::gmc::measured::lossless_edge {spec} {
    variable edges
    set key [dict remove $spec node_loss input_capacitance_f output_capacitance_f excess_delay_s compensation]
    if {![info exists edges] || ![dict exists $edges $key]} {
        dict set edges $key [dict get [::gmc::synthesis [dict replace $spec node_loss 0.0]] lossless_figures edge_hz]
    }
    dict get $edges $key
}

# FITTED ELEMENTS
# The measured cells load their nodes more than their output conductance says, since their inputs
# draw a real current too, and their lag is only partly a delay that a lead resistor cancels. The fit
# predistorts the prototype for a larger node loss, from the characterised one up by 0.25% at a time
# to 4% more, with lead resistors for a share of the lag from none to all of it in eighths. It judges
# each design with the cells of every corner given and keeps the one with the least ripple at its worst
# corner whose stopband holds fit_stopband_db at every corner. Three halvings of the step beyond its
# loss then place the loss at its share. The fit gives the loss, the elements, the scan of the losses
# at that share and the share. Where no design holds the floor, it gives no loss, no elements and no
# share, and the scan without lead resistors.
proc ::gmc::measured::fit {spec corners} {
    set losses {}
    for {set i 0} {$i <= 16} {incr i} {
        lappend losses [format %.5f [expr {[dict get $spec node_loss] + 0.0025 * $i}]]
    }
    set shares [expr {[dict get $spec excess_delay_s] > 0 ? {0 0.125 0.25 0.375 0.5 0.625 0.75 0.875 1} : {0}}]
    set designs [designs $spec $losses]
    set best {}
    foreach share $shares {
        set scan {}
        set last {}
        foreach loss $losses design $designs {
            set made($loss) $design
            lassign [weigh $spec $corners $loss $design $best $share] entry best
            if {$entry eq {}} {
                break
            }
            lappend scan $entry
            set last $loss
        }
        set scans($share) $scan
        set lasts($share) $last
    }
    if {$best eq {}} {
        return [list {} {} [lsort -real -index 0 $scans(0)] {}]
    }
    set share [lindex $best 4]
    set scan $scans($share)
    set step 0.0025
    set low [lindex $best 0]
    if {$low != $lasts($share)} {
        for {set halving 0} {$halving < 3} {incr halving} {
            set step [expr {$step / 2.0}]
            set loss [format %.5f [expr {$low + $step}]]
            set design [lindex [designs $spec [list $loss] [list $low $made($low)]] 0]
            set made($loss) $design
            lassign [weigh $spec $corners $loss $design $best $share] entry best
            if {$entry ne {}} {
                lappend scan $entry
            }
            set low [lindex $best 0]
        }
    }
    list [lindex $best 0] [lindex $best 3] [lsort -real -index 0 $scan] $share
}

# The specification and remedy of lead resistors for a share of the lag.
proc ::gmc::measured::shared {spec share} {
    if {$share == 0} {
        return [list $spec none]
    }
    list [dict replace $spec excess_delay_s [expr {$share * [dict get $spec excess_delay_s]}]] lead
}

# The scan's entry for a design with lead resistors for a share of the lag, and the best design so
# far, which it replaces where its stopband holds the floor and its worst ripple is less. A design that
# does not exist or has no room for the pins gives no entry.
proc ::gmc::measured::weigh {spec corners loss design best {share 0}} {
    if {$design eq {}} {
        return [list {} $best]
    }
    lassign [shared $spec $share] led remedy
    set judged [judge $led $corners [dict get $design elements] $remedy]
    if {$judged eq {}} {
        return [list {} $best]
    }
    lassign $judged ripple stopband
    if {$stopband >= [dict get $spec fit_stopband_db] && ($best eq {} || $ripple < [lindex $best 1])} {
        set best [list $loss $ripple $stopband [dict get $design elements] $share]
    }
    list [concat $loss $judged] $best
}

proc ::gmc::measured::designs {spec losses {from {}}} {
    ::gmc::ladder::predistort_series [dict get $spec order] [dict get $spec ripple_db] \
        [::gmc::spec::stopband_ratio $spec] $losses [::gmc::spec::band $spec] 1 $from
}

# Worst ripple and least stopband over the corners, or nothing where a node has no room for its pins.
# The remedy is none, or lead for the lead resistors.
proc ::gmc::measured::judge {spec corners elements {remedy none}} {
    if {[catch {::gmc::gyrator::table $spec $elements}]} {
        return {}
    }
    set plain [dict replace $spec compensation $remedy]
    set ripple 0.0
    set stopband Inf
    dict for {corner points} $corners {
        set gains [response $plain $elements $points [lindex $points 0 0] [lindex $points end 0]]
        set figures [figures $spec $gains]
        set ripple [expr {max($ripple, [dict get $figures ripple_db])}]
        set stopband [expr {min($stopband, [dict get $figures stopband_db])}]
    }
    list $ripple $stopband
}
