namespace eval ::gmc::poly {
    namespace export *
}

# COMPLEX NUMBERS
proc ::gmc::poly::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc ::gmc::poly::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc ::gmc::poly::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::gmc::poly::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc ::gmc::poly::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc ::gmc::poly::csqrt {a} {
    lassign $a re im
    set modulus [expr {hypot($re, $im)}]
    set real [expr {sqrt(($modulus + $re) / 2.0)}]
    set imag [expr {sqrt(max(0.0, ($modulus - $re) / 2.0))}]
    if {$im < 0} {
        set imag [expr {-$imag}]
    }
    list $real $imag
}

# REAL POLYNOMIALS
# Coefficients are kept in ascending powers of s.
proc ::gmc::poly::trim {p} {
    while {[llength $p] > 1 && [lindex $p end] == 0.0} {
        set p [lrange $p 0 end-1]
    }
    return $p
}

proc ::gmc::poly::add {p q} {
    set result {}
    set length [expr {max([llength $p], [llength $q])}]
    for {set i 0} {$i < $length} {incr i} {
        set a [expr {$i < [llength $p] ? [lindex $p $i] : 0.0}]
        set b [expr {$i < [llength $q] ? [lindex $q $i] : 0.0}]
        lappend result [expr {$a + $b}]
    }
    return $result
}

proc ::gmc::poly::scale {p factor} {
    lmap a $p {expr {$a * $factor}}
}

proc ::gmc::poly::sub {p q} {
    add $p [scale $q -1.0]
}

proc ::gmc::poly::mul {p q} {
    set result [lrepeat [expr {[llength $p] + [llength $q] - 1}] 0.0]
    for {set i 0} {$i < [llength $p]} {incr i} {
        for {set j 0} {$j < [llength $q]} {incr j} {
            lset result [expr {$i + $j}] [expr {[lindex $result [expr {$i + $j}]] + [lindex $p $i] * [lindex $q $j]}]
        }
    }
    return $result
}

# Multiplies by s.
proc ::gmc::poly::shift {p} {
    linsert $p 0 0.0
}

proc ::gmc::poly::evaluate {p z} {
    set value {0.0 0.0}
    for {set i [expr {[llength $p] - 1}]} {$i >= 0} {incr i -1} {
        set value [cadd [cmul $value $z] [list [lindex $p $i] 0.0]]
    }
    return $value
}

# Divides p by s^2 + w2 and returns the quotient and the remainder.
proc ::gmc::poly::divide_quadratic {p w2} {
    set p [trim $p]
    set n [expr {[llength $p] - 1}]
    if {$n < 2} {
        return [list {0.0} $p]
    }
    set work $p
    set quotient [lrepeat [expr {$n - 1}] 0.0]
    for {set i $n} {$i >= 2} {incr i -1} {
        set lead [lindex $work $i]
        lset quotient [expr {$i - 2}] $lead
        lset work $i 0.0
        lset work [expr {$i - 2}] [expr {[lindex $work [expr {$i - 2}]] - $lead * $w2}]
    }
    list $quotient [lrange $work 0 1]
}

# Largest coefficient magnitude, the scale for remainders.
proc ::gmc::poly::size {p} {
    set largest 0.0
    foreach a $p {
        set largest [expr {max($largest, abs($a))}]
    }
    return $largest
}

# COMPLEX POLYNOMIALS AND ROOTS
proc ::gmc::poly::from_roots {roots} {
    set result {{1.0 0.0}}
    foreach root $roots {
        set next [lrepeat [expr {[llength $result] + 1}] {0.0 0.0}]
        for {set i 0} {$i < [llength $result]} {incr i} {
            set a [lindex $result $i]
            lset next [expr {$i + 1}] [cadd [lindex $next [expr {$i + 1}]] $a]
            lset next $i [csub [lindex $next $i] [cmul $a $root]]
        }
        set result $next
    }
    return $result
}

proc ::gmc::poly::derivative {p} {
    set result {}
    for {set i 1} {$i < [llength $p]} {incr i} {
        lappend result [expr {$i * [lindex $p $i]}]
    }
    if {$result eq {}} {
        set result {0.0}
    }
    return $result
}

# Roots of a real polynomial by Durand-Kerner iteration, each polished by Newton's method.
proc ::gmc::poly::roots {p} {
    set p [trim $p]
    set n [expr {[llength $p] - 1}]
    if {$n < 1} {
        error "a constant polynomial has no roots"
    }
    set lead [lindex $p end]
    set monic [lmap a $p {expr {$a / $lead}}]
    set radius [expr {1.0 + [size [lrange $monic 0 end-1]]}]
    set guesses {}
    for {set i 0} {$i < $n} {incr i} {
        set angle [expr {2.0 * acos(-1) * $i / $n + 0.4}]
        lappend guesses [list [expr {0.5 * $radius * cos($angle)}] [expr {0.5 * $radius * sin($angle)}]]
    }
    for {set round 0} {$round < 2000} {incr round} {
        set largest 0.0
        set next {}
        for {set i 0} {$i < $n} {incr i} {
            set z [lindex $guesses $i]
            set denominator {1.0 0.0}
            for {set j 0} {$j < $n} {incr j} {
                if {$j != $i} {
                    set denominator [cmul $denominator [csub $z [lindex $guesses $j]]]
                }
            }
            set step [cdiv [evaluate $monic $z] $denominator]
            set largest [expr {max($largest, [cabs $step] / max(1.0, [cabs $z]))}]
            lappend next [csub $z $step]
        }
        set guesses $next
        if {$largest < 1e-15} {
            break
        }
    }
    set slope [derivative $monic]
    set polished {}
    foreach z $guesses {
        for {set i 0} {$i < 5} {incr i} {
            set d [evaluate $slope $z]
            if {[cabs $d] == 0.0} {
                break
            }
            set z [csub $z [cdiv [evaluate $monic $z] $d]]
        }
        lappend polished $z
    }
    foreach z $polished {
        if {[cabs [evaluate $monic $z]] > 1e-9 * max(1.0, pow([cabs $z], $n))} {
            error "root finding did not converge"
        }
    }
    return $polished
}
