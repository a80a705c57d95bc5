namespace eval ::gmc::measure {}

# Both figures follow the specification's rows. The edge is the highest frequency under a
# ceiling at which the gain is within 1 dB of its maximum under that ceiling, and the ripple
# is the peak-to-peak gain over a band.

# INPUT
proc ::gmc::measure::check_curve {frequencies gains} {
    if {[llength $frequencies] != [llength $gains]} {
        error "response has [llength $frequencies] frequencies but [llength $gains] gains"
    }
    if {[llength $frequencies] < 3} {
        error "response has fewer than 3 points"
    }
    set previous -Inf
    foreach f $frequencies g $gains {
        if {![string is double -strict $f] || ![string is double -strict $g] || $f != $f || $g != $g} {
            error "response point '$f $g' is not a pair of numbers"
        }
        if {$f <= $previous} {
            error "response frequencies do not rise at $f"
        }
        set previous $f
    }
}

# EDGE
proc ::gmc::measure::edge {frequencies gains ceiling} {
    check_curve $frequencies $gains
    set peak -Inf
    set count 0
    foreach f $frequencies g $gains {
        if {$f <= $ceiling} {
            set peak [expr {max($peak, $g)}]
            incr count
        }
    }
    if {$count == 0} {
        error "response has no point under $ceiling"
    }
    if {[lindex $frequencies $count-1] < $ceiling * (1.0 - 1e-9) && $count == [llength $frequencies]} {
        error "response stops at [lindex $frequencies end], under the ceiling $ceiling"
    }
    set level [expr {$peak - 1.0}]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $gains $i] >= $level} {
            break
        }
    }
    if {$i == $count - 1} {
        error "gain stays within 1 dB of its maximum up to $ceiling"
    }
    set f0 [lindex $frequencies $i]
    set f1 [lindex $frequencies $i+1]
    set g0 [lindex $gains $i]
    set g1 [lindex $gains $i+1]
    expr {$f0 + ($f1 - $f0) * ($g0 - $level) / ($g0 - $g1)}
}

# RIPPLE
proc ::gmc::measure::ripple {frequencies gains from to} {
    check_curve $frequencies $gains
    if {[lindex $frequencies 0] > $from * (1.0 + 1e-9) || [lindex $frequencies end] < $to * (1.0 - 1e-9)} {
        error "response from [lindex $frequencies 0] to [lindex $frequencies end] does not cover $from to $to"
    }
    set highest -Inf
    set lowest Inf
    foreach f $frequencies g $gains {
        if {$f >= $from * (1.0 - 1e-9) && $f <= $to * (1.0 + 1e-9)} {
            set highest [expr {max($highest, $g)}]
            set lowest [expr {min($lowest, $g)}]
        }
    }
    expr {$highest - $lowest}
}

# STOPBAND
# Least attenuation over a band, below a given passband maximum.
proc ::gmc::measure::stopband {frequencies gains from to peak} {
    check_curve $frequencies $gains
    if {[lindex $frequencies 0] > $from * (1.0 + 1e-9) || [lindex $frequencies end] < $to * (1.0 - 1e-9)} {
        error "response from [lindex $frequencies 0] to [lindex $frequencies end] does not cover $from to $to"
    }
    set highest -Inf
    foreach f $frequencies g $gains {
        if {$f >= $from * (1.0 - 1e-9) && $f <= $to * (1.0 + 1e-9)} {
            set highest [expr {max($highest, $g)}]
        }
    }
    expr {$peak - $highest}
}

# NOTCHES
# Local minima at least depth dB under the curve's maximum, each placed by a parabola
# through its three points in log frequency.
proc ::gmc::measure::notches {frequencies gains depth} {
    check_curve $frequencies $gains
    set peak [tcl::mathfunc::max {*}$gains]
    set found {}
    for {set i 1} {$i < [llength $gains] - 1} {incr i} {
        set g [lindex $gains $i]
        if {$g >= $peak - $depth || $g > [lindex $gains $i-1] || $g >= [lindex $gains $i+1]} {
            continue
        }
        set x0 [expr {log([lindex $frequencies $i-1])}]
        set x1 [expr {log([lindex $frequencies $i])}]
        set x2 [expr {log([lindex $frequencies $i+1])}]
        set y0 [lindex $gains $i-1]
        set y2 [lindex $gains $i+1]
        set curvature [expr {($y0 - 2.0 * $g + $y2)}]
        set offset [expr {$curvature > 0 ? 0.5 * ($y0 - $y2) / $curvature : 0.0}]
        lappend found [expr {exp($x1 + $offset * ($x2 - $x0) / 2.0)}]
    }
    return $found
}

# STOPBAND PEAKS
# Local maxima, each placed by a parabola through its three points in log frequency, as
# frequency and gain pairs. The floor of a stopband is the largest of them.
proc ::gmc::measure::peaks {frequencies gains} {
    check_curve $frequencies $gains
    set found {}
    for {set i 1} {$i < [llength $gains] - 1} {incr i} {
        set y0 [lindex $gains $i-1]
        set y1 [lindex $gains $i]
        set y2 [lindex $gains $i+1]
        if {$y1 <= $y0 || $y1 < $y2} {
            continue
        }
        set curvature [expr {$y0 - 2.0 * $y1 + $y2}]
        set offset [expr {$curvature < 0 ? 0.5 * ($y0 - $y2) / $curvature : 0.0}]
        set x0 [expr {log([lindex $frequencies $i-1])}]
        set x1 [expr {log([lindex $frequencies $i])}]
        set x2 [expr {log([lindex $frequencies $i+1])}]
        lappend found [list [expr {exp($x1 + $offset * ($x2 - $x0) / 2.0)}] [expr {$y1 - 0.25 * ($y0 - $y2) * $offset}]]
    }
    return $found
}

proc ::gmc::measure::floor {frequencies gains} {
    set peaks [peaks $frequencies $gains]
    if {$peaks eq {}} {
        error "response has no maximum inside its sweep"
    }
    tcl::mathfunc::max {*}[lmap peak $peaks {lindex $peak 1}]
}

# NULL
# Frequency of the least magnitude of a narrow sweep, which must lie inside it.
proc ::gmc::measure::null {frequencies magnitudes} {
    check_curve $frequencies $magnitudes
    set least 0
    for {set i 1} {$i < [llength $magnitudes]} {incr i} {
        if {[lindex $magnitudes $i] < [lindex $magnitudes $least]} {
            set least $i
        }
    }
    if {$least == 0 || $least == [llength $magnitudes] - 1} {
        error "the least magnitude lies at the end of the sweep, at [lindex $frequencies $least]"
    }
    lindex $frequencies $least
}
