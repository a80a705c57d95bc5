namespace eval ::gmc::ladder {}

# SYNTHESIS
# Minimum-inductor ladder between unit terminations: shunt C1, then for each transmission
# zero a series tank and a shunt capacitor. Each order of the zeros along the ladder gives
# other element values, and some orders give a negative one. The highest zero next to the
# source comes first. Where that order gives a negative element, every other order is tried,
# and of those with all elements positive the one with the least spread of element values is
# taken.
proc ::gmc::ladder::synthesise {prototype} {
    set zeros [lsort -real -decreasing [dict get $prototype transmission_zeros]]
    set designs {}
    foreach order [orders [llength $zeros]] {
        lappend designs [extract $prototype [lmap position $order {lindex $zeros $position}]]
        if {[llength $designs] == 1 && [tcl::mathfunc::min {*}[dict values [lindex $designs 0]]] > 0} {
            return [rename_bridges [lindex $designs 0]]
        }
    }
    set best [least_spread $designs]
    if {$best eq {}} {
        error "no order of the [llength $zeros] transmission zeros along the ladder gives positive elements\
            (all [llength $designs] tried), so this specification has no minimum-inductor ladder"
    }
    rename_bridges $best
}

# Of the designs with every element positive, the one with the least ratio of its largest
# element to its smallest, or nothing.
proc ::gmc::ladder::least_spread {designs} {
    set best {}
    set spread Inf
    foreach elements $designs {
        set least [tcl::mathfunc::min {*}[dict values $elements]]
        if {$least <= 0} {
            continue
        }
        set ratio [expr {[tcl::mathfunc::max {*}[dict values $elements]] / $least}]
        if {$ratio < $spread} {
            set best $elements
            set spread $ratio
        }
    }
    return $best
}

# Every order of count positions, the descending one first.
proc ::gmc::ladder::orders {count} {
    if {$count == 0} {
        return [list {}]
    }
    set result {}
    for {set first 0} {$first < $count} {incr first} {
        foreach rest [orders [expr {$count - 1}]] {
            lappend result [concat $first [lmap position $rest {expr {$position >= $first ? $position + 1 : $position}}]]
        }
    }
    return $result
}

# Zero shifting in fixed point, with the zeros in the order given from the source.
proc ::gmc::ladder::extract {prototype zeros} {
    set e [dict get $prototype e]
    set f [dict get $prototype f]
    set numerator [::gmc::fixed::add $e $f]
    set denominator [::gmc::fixed::sub $e $f]
    set one [::gmc::fixed::one]
    set elements {}
    set index 1
    foreach w $zeros {
        set w [::gmc::fixed::from_double $w]
        set w2 [::gmc::fixed::mul $w $w]
        set jw [list 0 $w]

        # Shunt capacitor that leaves a zero of admittance at the tank's resonance.
        set admittance [::gmc::fixed::cdiv [::gmc::fixed::evaluate $numerator $jw] \
            [::gmc::fixed::evaluate $denominator $jw]]
        check_reactive $admittance "shunt C$index"
        set shunt [::gmc::fixed::div [lindex $admittance 1] $w]
        lappend elements C$index $shunt
        set rest [::gmc::fixed::sub $numerator [::gmc::fixed::scale [::gmc::fixed::shift $denominator] $shunt]]
        lassign [::gmc::fixed::divide_quadratic [drop_leading $rest] $w2] quotient remainder
        check_remainder $remainder $rest "shunt C$index"

        # Series tank from the residue of the impedance pole.
        incr index
        set residue [::gmc::fixed::cdiv [::gmc::fixed::evaluate $denominator $jw] \
            [::gmc::fixed::cmul $jw [::gmc::fixed::evaluate $quotient $jw]]]
        check_reactive [list [lindex $residue 1] [lindex $residue 0]] "tank $index"
        set bridge [::gmc::fixed::div $one [lindex $residue 0]]
        set inductor [::gmc::fixed::div $one [::gmc::fixed::mul $w2 $bridge]]
        lappend elements L$index $inductor C${index}b $bridge
        set rest [::gmc::fixed::sub $denominator [::gmc::fixed::scale [::gmc::fixed::shift $quotient] \
            [::gmc::fixed::div $one $bridge]]]
        lassign [::gmc::fixed::divide_quadratic [drop_leading $rest] $w2] next_denominator remainder
        check_remainder $remainder $rest "tank $index"
        set numerator $quotient
        set denominator $next_denominator
        incr index
    }

    # Last shunt capacitor and the load conductance.
    set numerator [drop_leading $numerator]
    set denominator [drop_leading $denominator]
    if {[llength $numerator] != 2 || [llength $denominator] != 1} {
        error "ladder synthesis left a remainder of the wrong degree"
    }
    set shunt [::gmc::fixed::div [lindex $numerator 1] [lindex $denominator 0]]
    set load [::gmc::fixed::to_double [::gmc::fixed::div [lindex $numerator 0] [lindex $denominator 0]]]
    if {abs($load - 1.0) > 1e-12} {
        error "ladder synthesis ends on a load of $load instead of 1"
    }
    lappend elements C$index $shunt
    dict map {name value} $elements {::gmc::fixed::to_double $value}
}

# Drops leading coefficients that are zero within the fixed point's rounding.
proc ::gmc::ladder::drop_leading {p} {
    set floor [expr {[::gmc::fixed::size $p] / 10**60}]
    while {[llength $p] > 1 && abs([lindex $p end]) <= $floor} {
        set p [lrange $p 0 end-1]
    }
    return $p
}

# A tank's capacitor is named after its inductor: C2 bridges L2.
proc ::gmc::ladder::rename_bridges {elements} {
    set result {}
    dict for {name value} $elements {
        if {[regexp {^C([0-9]+)b$} $name -> index]} {
            set name C$index
        }
        dict set result $name $value
    }
    return $result
}

proc ::gmc::ladder::check_reactive {value what} {
    lassign $value re im
    if {abs($re) * 10**40 > max([::gmc::fixed::one], abs($im))} {
        error "ladder synthesis: $what is not reactive at its transmission zero"
    }
}

proc ::gmc::ladder::check_remainder {remainder dividend what} {
    if {[::gmc::fixed::size $remainder] * 10**40 > [::gmc::fixed::size $dividend]} {
        error "ladder synthesis: $what leaves no zero at its transmission zero"
    }
}

# NODE LOSS
# A node loss d is a shunt conductance d at a shunt node and a series resistance d in an
# inductor, so each element loses d over its value. That is not the uniform dissipation
# that the classic pole shift corrects, and a fit of the element values leaves much of it in
# the shape. The design ripple, the stopband ratio and a frequency scale move instead, by
# least-norm Gauss-Newton steps, until the lossy ladder has the lossless edge and ripple.
proc ::gmc::ladder::predistort {order ripple_db ratio loss band} {
    lindex [predistort_series $order $ripple_db $ratio [list $loss] $band] 0
}

# Designs for each loss of a list in turn. A loss may be negative, where a lagging Gm is taken
# as a loss. With partial, the list ends at the first loss that no design meets. The continuation
# may start from a design already made for the loss from.
proc ::gmc::ladder::predistort_series {order ripple_db ratio losses band {partial 0} {from {}}} {
    set point [list 0.0 $ripple_db [expr {log($ratio)}]]
    set target [figures [dict get [design $order $point] elements] 0.0 $band]
    set designs {}
    set last 0.0
    if {$from ne {}} {
        lassign $from last start
        set point [list [expr {log([dict get $start scale])}] [dict get $start design_ripple_db] \
            [expr {log([dict get $start stopband_ratio])}]]
    }
    foreach loss $losses {
        # Continuation in steps of 0.25% of loss, each solve starting from the last.
        set steps [expr {int(ceil(abs($loss - $last) / 0.0025))}]
        for {set step 1} {$step <= $steps} {incr step} {
            set next [expr {$last + ($loss - $last) * $step / $steps}]
            if {[catch {solve_design $order $point $next $band $target} solved options]} {
                if {$partial} {
                    return $designs
                }
                return -options $options $solved
            }
            set point $solved
        }
        set last $loss
        lappend designs [design $order $point]
    }
    return $designs
}

proc ::gmc::ladder::solve_design {order point loss band target} {
    for {set round 0} {$round < 30} {incr round} {
        set residual [figure_error $order $point $loss $band $target]
        if {abs([lindex $residual 0]) < 1e-7 && abs([lindex $residual 1]) < 1e-5} {
            return $point
        }
        set rows {{} {}}
        foreach index {0 1 2} step {1e-4 1e-3 1e-4} {
            set moved [lreplace $point $index $index [expr {[lindex $point $index] + $step}]]
            set shifted [figure_error $order $moved $loss $band $target]
            foreach row {0 1} a $shifted b $residual {
                lset rows $row [concat [lindex $rows $row] [expr {($a - $b) / $step}]]
            }
        }
        set multipliers [solve [multiply $rows [transpose $rows]] [lmap r $residual {expr {-$r}}]]
        set change [lmap row [multiply [transpose $rows] [lmap m $multipliers {list $m}]] {lindex $row 0}]

        # Halve a step that leaves the design outside its range or the figures further off.
        set size [figure_size $residual]
        for {set halving 0} {$halving < 20} {incr halving} {
            set trial [lmap value $point delta $change {expr {$value + $delta}}]
            if {[lindex $trial 1] > 0 && [lindex $trial 2] > 0
                    && ![catch {figure_error $order $trial $loss $band $target} moved]
                    && [figure_size $moved] < $size} {
                break
            }
            set change [lmap delta $change {expr {$delta / 2.0}}]
        }
        if {$halving == 20} {
            break
        }
        set point $trial
    }
    error "predistortion for a node loss of $loss did not converge"
}

# Edge error in units of 0.5% and ripple error in units of 0.05 dB.
proc ::gmc::ladder::figure_size {residual} {
    lassign $residual edge ripple
    expr {hypot($edge / 0.005, $ripple / 0.05)}
}

# Ladder of a prototype given as log frequency scale, design ripple and log stopband ratio.
proc ::gmc::ladder::design {order point} {
    lassign $point logscale ripple_db logratio
    set scale [expr {exp($logscale)}]
    set ratio [expr {exp($logratio)}]
    set prototype [::gmc::elliptic::prototype $order $ripple_db [expr {1.0 / $ratio}]]
    set elements {}
    dict for {name value} [synthesise $prototype] {
        dict set elements $name [expr {$value / $scale}]
    }
    dict create elements $elements scale $scale design_ripple_db $ripple_db stopband_ratio $ratio \
        prototype $prototype
}

proc ::gmc::ladder::figure_error {order point loss band target} {
    set elements [dict get [design $order $point] elements]
    lassign [figures $elements $loss $band] edge ripple
    lassign $target edge0 ripple0
    list [expr {$edge / $edge0 - 1.0}] [expr {$ripple - $ripple0}]
}

# Edge and ripple in normalised frequency; band holds the ripple band and the edge ceiling.
proc ::gmc::ladder::figures {elements loss band} {
    lassign $band from to ceiling
    set omegas {}
    set count 1500
    for {set i 0} {$i <= $count} {incr i} {
        lappend omegas [expr {$from + ($ceiling - $from) * $i / double($count)}]
    }
    set gains [lmap h [response $elements $loss $omegas] {decibel $h}]
    list [::gmc::measure::edge $omegas $gains $ceiling] [::gmc::measure::ripple $omegas $gains $from $to]
}

proc ::gmc::ladder::decibel {h} {
    expr {20.0 * log10([::gmc::poly::cabs $h])}
}

proc ::gmc::ladder::tank_products {elements} {
    set products {}
    dict for {name value} $elements {
        if {[regexp {^L([0-9]+)$} $name -> index]} {
            lappend products $name [expr {$value * [dict get $elements C$index]}]
        }
    }
    return $products
}

# RESPONSE
# Voltage at the last node over the source voltage, at each normalised frequency. The zeros
# are those of the tanks, s^2 LC + s d C + 1, and the constant comes from the DC solution.
proc ::gmc::ladder::response {elements loss omegas} {
    set denominator [denominator $elements $loss]
    set numerator {1.0}
    foreach {name product} [tank_products $elements] {
        set inductor [dict get $elements $name]
        set numerator [::gmc::poly::mul $numerator [list [expr {1.0 / $product}] [expr {$loss / $inductor}] 1.0]]
    }
    lassign [matrices $elements $loss] capacitance conductance
    set source [lrepeat [llength $conductance] 0.0]
    lset source 0 1.0
    set direct [lindex [solve $conductance $source] end]
    set constant [expr {$direct * [lindex $denominator 0] / [lindex $numerator 0]}]
    set numerator [::gmc::poly::scale $numerator $constant]
    lmap omega $omegas {
        set s [list 0.0 $omega]
        ::gmc::poly::cdiv [::gmc::poly::evaluate $numerator $s] [::gmc::poly::evaluate $denominator $s]
    }
}

# NODAL FORM
# State matrices M s + G of the ladder with loss d at every node. The unknowns are the shunt
# node voltages and the inductor currents in ladder order, and the source is a unit
# conductance at the first node. A tank's capacitor bridges the two nodes beside its inductor.
proc ::gmc::ladder::states {elements} {
    set states {}
    foreach name [dict keys $elements] {
        if {[string index $name 0] eq "L" || ![dict exists $elements L[string range $name 1 end]]} {
            lappend states $name
        }
    }
    return $states
}

proc ::gmc::ladder::matrices {elements loss} {
    set states [states $elements]
    set size [llength $states]
    set capacitance [lrepeat $size [lrepeat $size 0.0]]
    set conductance [lrepeat $size [lrepeat $size 0.0]]
    for {set i 0} {$i < $size} {incr i} {
        set name [lindex $states $i]
        add_entry capacitance $i $i [dict get $elements $name]
        add_entry conductance $i $i $loss
        if {[string index $name 0] ne "L"} {
            continue
        }
        # L di/dt + d i = v(left) - v(right), and i leaves the left node.
        set left [expr {$i - 1}]
        set right [expr {$i + 1}]
        add_entry conductance $i $left -1.0
        add_entry conductance $i $right 1.0
        add_entry conductance $left $i 1.0
        add_entry conductance $right $i -1.0
        set bridge [dict get $elements C[string range $name 1 end]]
        add_entry capacitance $left $left $bridge
        add_entry capacitance $right $right $bridge
        add_entry capacitance $left $right [expr {-$bridge}]
        add_entry capacitance $right $left [expr {-$bridge}]
    }
    add_entry conductance 0 0 1.0
    add_entry conductance [expr {$size - 1}] [expr {$size - 1}] 1.0
    list $capacitance $conductance
}

proc ::gmc::ladder::add_entry {matrixName row column value} {
    upvar 1 $matrixName matrix
    lset matrix $row $column [expr {[lindex $matrix $row $column] + $value}]
}

# Monic denominator det(s I + M^-1 G), by the Faddeev-LeVerrier recursion.
proc ::gmc::ladder::denominator {elements loss} {
    lassign [matrices $elements $loss] capacitance conductance
    set size [llength $capacitance]
    set a [multiply [inverse $capacitance] $conductance]
    set coefficients [lrepeat [expr {$size + 1}] 0.0]
    lset coefficients $size 1.0
    set work [identity $size]
    for {set k 1} {$k <= $size} {incr k} {
        set product [multiply $a $work]
        set trace 0.0
        for {set i 0} {$i < $size} {incr i} {
            set trace [expr {$trace + [lindex $product $i $i]}]
        }
        set c [expr {-$trace / $k}]
        lset coefficients [expr {$size - $k}] $c
        set work $product
        for {set i 0} {$i < $size} {incr i} {
            lset work $i $i [expr {[lindex $work $i $i] + $c}]
        }
    }
    # These are the coefficients of det(s I - A); det(s I + A) alternates their signs.
    set result {}
    for {set i 0} {$i <= $size} {incr i} {
        lappend result [expr {(($size - $i) % 2 ? -1.0 : 1.0) * [lindex $coefficients $i]}]
    }
    return $result
}

# SMALL DENSE ALGEBRA
proc ::gmc::ladder::identity {size} {
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    for {set i 0} {$i < $size} {incr i} {
        lset matrix $i $i 1.0
    }
    return $matrix
}

proc ::gmc::ladder::transpose {matrix} {
    set result {}
    for {set j 0} {$j < [llength [lindex $matrix 0]]} {incr j} {
        lappend result [lmap row $matrix {lindex $row $j}]
    }
    return $result
}

proc ::gmc::ladder::multiply {a b} {
    set columns [transpose $b]
    lmap row $a {
        lmap column $columns {
            set sum 0.0
            foreach x $row y $column {
                set sum [expr {$sum + $x * $y}]
            }
            set sum
        }
    }
}

proc ::gmc::ladder::inverse {matrix} {
    set size [llength $matrix]
    transpose [lmap column [identity $size] {solve $matrix $column}]
}

# Gaussian elimination with partial pivoting.
proc ::gmc::ladder::solve {matrix vector} {
    set size [llength $matrix]
    for {set i 0} {$i < $size} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0.0} {
            error "singular matrix"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        set lead [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $lead}]
            lset matrix $row [lmap a [lindex $matrix $row] b [lindex $matrix $column] {expr {$a - $factor * $b}}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set j [expr {$row + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $row $j] * [lindex $result $j]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}
