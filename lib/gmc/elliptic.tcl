namespace eval ::gmc::elliptic {}

# JACOBI FUNCTIONS
# Descending Landen moduli of k, down to where they no longer change sn or cd.
proc ::gmc::elliptic::landen {k} {
    if {$k < 0.0 || $k >= 1.0} {
        error "elliptic modulus $k is outside 0 to 1"
    }
    set moduli {}
    while {$k > 1e-15} {
        set k [expr {pow($k / (1.0 + sqrt(1.0 - $k * $k)), 2)}]
        lappend moduli $k
    }
    return $moduli
}

# sn(u K, k) and cd(u K, k) for real u, in units of the quarter period K.
proc ::gmc::elliptic::sn {u k} {
    ascend [expr {sin($u * acos(-1) / 2.0)}] $k
}

proc ::gmc::elliptic::cd {u k} {
    ascend [expr {cos($u * acos(-1) / 2.0)}] $k
}

proc ::gmc::elliptic::ascend {w k} {
    foreach modulus [lreverse [landen $k]] {
        set w [expr {(1.0 + $modulus) * $w / (1.0 + $modulus * $w * $w)}]
    }
    return $w
}

# DEGREE EQUATION
# Discrimination k1 of an odd order from its selectivity k, and back.
proc ::gmc::elliptic::discrimination {order k} {
    set value [expr {pow($k, $order)}]
    foreach u [ripple_points $order] {
        set value [expr {$value * pow([sn $u $k], 4)}]
    }
    return $value
}

proc ::gmc::elliptic::selectivity {order k1} {
    set complement [expr {sqrt(1.0 - $k1 * $k1)}]
    set value [expr {pow($complement, $order)}]
    foreach u [ripple_points $order] {
        set value [expr {$value * pow([sn $u $complement], 4)}]
    }
    expr {sqrt(1.0 - $value * $value)}
}

proc ::gmc::elliptic::ripple_points {order} {
    set points {}
    for {set i 1} {$i <= ($order - 1) / 2} {incr i} {
        lappend points [expr {(2.0 * $i - 1.0) / $order}]
    }
    return $points
}

# RIPPLE AND ATTENUATION
proc ::gmc::elliptic::epsilon {ripple_db} {
    expr {sqrt(pow(10.0, $ripple_db / 10.0) - 1.0)}
}

# Stopband attenuation in dB of a ripple factor over a discrimination.
proc ::gmc::elliptic::attenuation_db {epsilon k1} {
    expr {10.0 * log10(1.0 + $epsilon * $epsilon / ($k1 * $k1))}
}

# POLES
# Offset v0 of the poles off the real axis of the u plane, from the inverse sn of j/epsilon at
# the discrimination k1, by descending Landen steps on the imaginary axis.
proc ::gmc::elliptic::pole_offset {order epsilon k1} {
    set x [expr {1.0 / $epsilon}]
    set previous $k1
    foreach modulus [landen $k1] {
        set x [expr {$x / (1.0 + sqrt(1.0 + $x * $x * $previous * $previous)) * 2.0 / (1.0 + $modulus)}]
        set previous $modulus
    }
    expr {2.0 / acos(-1) * log($x + sqrt($x * $x + 1.0)) / $order}
}

# Poles j cd((u - j v0) K, k) at the ripple points u and the real pole j sn(j v0 K, k), each
# by ascending Landen steps on a complex argument.
proc ::gmc::elliptic::poles {order k offset} {
    set b [expr {$offset * acos(-1) / 2.0}]
    set moduli [lreverse [landen $k]]
    set y [expr {sinh($b)}]
    foreach modulus $moduli {
        set y [expr {(1.0 + $modulus) * $y / (1.0 - $modulus * $y * $y)}]
    }
    set poles [list [list [expr {-$y}] 0.0]]
    foreach u [ripple_points $order] {
        set a [expr {$u * acos(-1) / 2.0}]
        set w [list [expr {cos($a) * cosh($b)}] [expr {sin($a) * sinh($b)}]]
        foreach modulus $moduli {
            set square [::gmc::poly::cmul $w $w]
            set w [::gmc::poly::cdiv [list [expr {(1.0 + $modulus) * [lindex $w 0]}] \
                    [expr {(1.0 + $modulus) * [lindex $w 1]}]] \
                [list [expr {1.0 + $modulus * [lindex $square 0]}] [expr {$modulus * [lindex $square 1]}]]]
        }
        lassign $w re im
        lappend poles [list [expr {-$im}] $re] [list [expr {-$im}] [expr {-$re}]]
    }
    return $poles
}

# PROTOTYPE
# Lowpass prototype with its ripple edge at 1 rad/s: transmission zeros, reflection zeros,
# poles, and the polynomials P (transmission), F (reflection) and E (poles) of S21 = P/E and
# S11 = F/E. The polynomials are in fixed point (::gmc::fixed), and the poles are refined as
# roots of E(s) E(-s) = P(s)^2 - F(s)^2 there, so that the three agree far past double
# precision whatever the order.
proc ::gmc::elliptic::prototype {order ripple_db k} {
    set epsilon [epsilon $ripple_db]
    set k1 [discrimination $order $k]
    set attenuation [attenuation_db $epsilon $k1]
    set reflection {}
    set transmission {}
    foreach u [ripple_points $order] {
        set zeta [cd $u $k]
        lappend reflection $zeta
        lappend transmission [expr {1.0 / ($k * $zeta)}]
    }
    set one [::gmc::fixed::one]
    set p [list $one]
    set f [list 0 $one]
    foreach zeta $reflection w $transmission {
        set w [::gmc::fixed::from_double $w]
        set zeta [::gmc::fixed::from_double $zeta]
        set w2 [::gmc::fixed::mul $w $w]
        set zeta2 [::gmc::fixed::mul $zeta $zeta]
        set p [::gmc::fixed::multiply $p [list $w2 0 $one]]
        set f [::gmc::fixed::multiply $f [list $zeta2 0 $one]]
    }
    set j [list 0 $one]
    set ratio [::gmc::fixed::div [::gmc::fixed::cabs [::gmc::fixed::evaluate $f $j]] \
        [::gmc::fixed::cabs [::gmc::fixed::evaluate $p $j]]]
    set f [::gmc::fixed::scale $f [::gmc::fixed::div [::gmc::fixed::from_double $epsilon] $ratio]]

    # E(s) E(-s) = P(s)^2 - F(s)^2, a polynomial in x = s^2 whose roots are the poles squared.
    set product [::gmc::fixed::sub [::gmc::fixed::multiply $p $p] [::gmc::fixed::multiply $f $f]]
    set in_x {}
    for {set i 0} {$i < [llength $product]} {incr i 2} {
        lappend in_x [lindex $product $i]
    }
    set guesses [lmap pole [poles $order $k [pole_offset $order $epsilon $k1]] {::gmc::poly::cmul $pole $pole}]
    set roots {}
    foreach x [::gmc::fixed::polish $in_x $guesses] {
        set root [::gmc::fixed::csqrt $x]
        if {[lindex $root 0] == 0} {
            error "the prototype has a pole on the imaginary axis"
        }
        lappend roots [lmap part $root {expr {-$part}}]
    }
    set monic [::gmc::fixed::from_roots $roots]
    set size [::gmc::fixed::size [lmap c $monic {lindex $c 0}]]
    if {[::gmc::fixed::size [lmap c $monic {lindex $c 1}]] * 10**40 > $size} {
        error "the prototype's pole polynomial is not real"
    }
    set lead [lindex $f end]
    set e [lmap c $monic {::gmc::fixed::mul [lindex $c 0] $lead}]
    set poles [lsort -real -index 1 [lmap root $roots {lmap part $root {::gmc::fixed::to_double $part}}]]
    dict create order $order ripple_db $ripple_db epsilon $epsilon selectivity $k \
        discrimination $k1 attenuation_db $attenuation reflection_zeros $reflection \
        transmission_zeros $transmission poles $poles p $p f $f e $e
}
