namespace eval ::gmc::fixed {
    # Numbers are integers in units of 2^-bits. Tcl's integers have no size limit, so sums and
    # products are exact and only a product or a quotient rounds, at about 1e-96.
    variable bits 320
}

# CONVERSION
proc ::gmc::fixed::from_double {x} {
    variable bits
    if {![string is double -strict $x] || $x != $x || abs($x) == Inf} {
        error "'$x' is not a finite number"
    }
    if {$x == 0.0} {
        return 0
    }
    # x times 2^-exponent is a whole number of at least 60 bits, so entier loses nothing.
    set exponent [expr {int(floor(log(abs($x)) / log(2.0))) - 60}]
    set mantissa [expr {entier($x * 2.0 ** -$exponent)}]
    set shift [expr {$bits + $exponent}]
    if {$shift >= 0} {
        return [expr {$mantissa << $shift}]
    }
    expr {$mantissa >> -$shift}
}

proc ::gmc::fixed::to_double {a} {
    variable bits
    expr {double($a) / 2.0 ** $bits}
}

proc ::gmc::fixed::one {} {
    variable bits
    expr {1 << $bits}
}

# REAL ARITHMETIC
proc ::gmc::fixed::mul {a b} {
    variable bits
    expr {($a * $b) >> $bits}
}

proc ::gmc::fixed::div {a b} {
    variable bits
    if {$b == 0} {
        error "fixed-point division by zero"
    }
    expr {($a << $bits) / $b}
}

proc ::gmc::fixed::sqrt {a} {
    variable bits
    if {$a < 0} {
        error "fixed-point square root of a negative number"
    }
    expr {isqrt($a << $bits)}
}

# COMPLEX ARITHMETIC
proc ::gmc::fixed::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc ::gmc::fixed::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc ::gmc::fixed::cmul {a b} {
    variable bits
    lassign $a ar ai
    lassign $b br bi
    list [expr {($ar * $br - $ai * $bi) >> $bits}] [expr {($ar * $bi + $ai * $br) >> $bits}]
}

proc ::gmc::fixed::cdiv {a b} {
    variable bits
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {($br * $br + $bi * $bi) >> $bits}]
    if {$norm == 0} {
        error "fixed-point complex division by zero"
    }
    list [expr {((($ar * $br + $ai * $bi) >> $bits) << $bits) / $norm}] \
        [expr {((($ai * $br - $ar * $bi) >> $bits) << $bits) / $norm}]
}

proc ::gmc::fixed::cabs {a} {
    variable bits
    lassign $a re im
    expr {isqrt($re * $re + $im * $im)}
}

# Root with a non-negative real part.
proc ::gmc::fixed::csqrt {a} {
    lassign $a re im
    set modulus [cabs $a]
    set real [sqrt [expr {($modulus + $re) / 2}]]
    set imaginary [sqrt [expr {max(0, ($modulus - $re) / 2)}]]
    if {$im < 0} {
        set imaginary [expr {-$imaginary}]
    }
    list $real $imaginary
}

# REAL POLYNOMIALS
# Coefficients in ascending powers of s, as for ::gmc::poly.
proc ::gmc::fixed::add {p q} {
    set result {}
    set length [expr {max([llength $p], [llength $q])}]
    for {set i 0} {$i < $length} {incr i} {
        set a [expr {$i < [llength $p] ? [lindex $p $i] : 0}]
        set b [expr {$i < [llength $q] ? [lindex $q $i] : 0}]
        lappend result [expr {$a + $b}]
    }
    return $result
}

proc ::gmc::fixed::sub {p q} {
    add $p [lmap b $q {expr {-$b}}]
}

proc ::gmc::fixed::scale {p factor} {
    lmap a $p {mul $a $factor}
}

proc ::gmc::fixed::shift {p} {
    linsert $p 0 0
}

proc ::gmc::fixed::multiply {p q} {
    variable bits
    set result [lrepeat [expr {[llength $p] + [llength $q] - 1}] 0]
    for {set i 0} {$i < [llength $p]} {incr i} {
        for {set j 0} {$j < [llength $q]} {incr j} {
            set k [expr {$i + $j}]
            lset result $k [expr {[lindex $result $k] + [lindex $p $i] * [lindex $q $j]}]
        }
    }
    lmap a $result {expr {$a >> $bits}}
}

proc ::gmc::fixed::evaluate {p z} {
    set value {0 0}
    for {set i [expr {[llength $p] - 1}]} {$i >= 0} {incr i -1} {
        set value [cadd [cmul $value $z] [list [lindex $p $i] 0]]
    }
    return $value
}

# Divides p by s^2 + w2 and returns the quotient and the remainder.
proc ::gmc::fixed::divide_quadratic {p w2} {
    set n [expr {[llength $p] - 1}]
    if {$n < 2} {
        return [list {0} $p]
    }
    set work $p
    set quotient [lrepeat [expr {$n - 1}] 0]
    for {set i $n} {$i >= 2} {incr i -1} {
        set lead [lindex $work $i]
        lset quotient [expr {$i - 2}] $lead
        lset work $i 0
        lset work [expr {$i - 2}] [expr {[lindex $work [expr {$i - 2}]] - [mul $lead $w2]}]
    }
    list $quotient [lrange $work 0 1]
}

proc ::gmc::fixed::size {p} {
    set largest 0
    foreach a $p {
        set largest [expr {max($largest, abs($a))}]
    }
    return $largest
}

# COMPLEX POLYNOMIALS AND ROOTS
proc ::gmc::fixed::from_roots {roots} {
    set result [list [list [one] 0]]
    foreach root $roots {
        set next [lrepeat [expr {[llength $result] + 1}] {0 0}]
        for {set i 0} {$i < [llength $result]} {incr i} {
            set a [lindex $result $i]
            lset next [expr {$i + 1}] [cadd [lindex $next [expr {$i + 1}]] $a]
            lset next $i [csub [lindex $next $i] [cmul $a $root]]
        }
        set result $next
    }
    return $result
}

# Refines every root of a real polynomial at once by Weierstrass steps, from guesses close
# enough that each belongs to one root. Each step is the value over the product of the
# distances to the other roots, and the iteration ends when no root moves by more than about
# 1e-80 of its size.
proc ::gmc::fixed::polish {p guesses} {
    variable bits
    set n [expr {[llength $p] - 1}]
    if {[llength $guesses] != $n} {
        error "a polynomial of degree $n needs $n guesses, not [llength $guesses]"
    }
    set lead [lindex $p end]
    set monic [lmap a $p {div $a $lead}]
    set roots [lmap z $guesses {lmap x $z {from_double $x}}]
    set tolerance [expr {1 << ($bits - 265)}]
    for {set round 0} {$round < 60} {incr round} {
        set largest 0
        set next {}
        for {set i 0} {$i < $n} {incr i} {
            set z [lindex $roots $i]
            set product [list [one] 0]
            for {set j 0} {$j < $n} {incr j} {
                if {$j != $i} {
                    set product [cmul $product [csub $z [lindex $roots $j]]]
                }
            }
            set step [cdiv [evaluate $monic $z] $product]
            set size [expr {max([one], [cabs $z])}]
            set largest [expr {max($largest, [div [cabs $step] $size])}]
            lappend next [csub $z $step]
        }
        set roots $next
        if {$largest < $tolerance} {
            return $roots
        }
    }
    error "root polishing did not converge"
}
