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

# PROTOTYPE
# Lowpass prototype with its ripple edge at 1 rad/s: transmission zeros, reflection zeros,
# and the polynomials P (transmission), F (reflection) and E (poles) of S21 = P/E, S11 = F/E.
proc ::gmc::elliptic::prototype {order ripple_db k} {
    set epsilon [expr {sqrt(pow(10.0, $ripple_db / 10.0) - 1.0)}]
    set k1 [discrimination $order $k]
    set attenuation [expr {10.0 * log10(1.0 + $epsilon * $epsilon / ($k1 * $k1))}]
    set reflection {}
    set transmission {}
    foreach u [ripple_points $order] {
        set zeta [cd $u $k]
        lappend reflection $zeta
        lappend transmission [expr {1.0 / ($k * $zeta)}]
    }
    set p {1.0}
    set f {0.0 1.0}
    foreach zeta $reflection w $transmission {
        set p [::gmc::poly::mul $p [list [expr {$w * $w}] 0.0 1.0]]
        set f [::gmc::poly::mul $f [list [expr {$zeta * $zeta}] 0.0 1.0]]
    }
    set ratio [::gmc::poly::cabs [::gmc::poly::cdiv [::gmc::poly::evaluate $f {0.0 1.0}] \
        [::gmc::poly::evaluate $p {0.0 1.0}]]]
    set f [::gmc::poly::scale $f [expr {$epsilon / $ratio}]]

    # E(s) E(-s) = P(s)^2 - F(s)^2, a polynomial in x = s^2.
    set product [::gmc::poly::sub [::gmc::poly::mul $p $p] [::gmc::poly::mul $f $f]]
    set in_x {}
    for {set i 0} {$i < [llength $product]} {incr i 2} {
        lappend in_x [lindex $product $i]
    }
    set poles {}
    foreach x [::gmc::poly::roots $in_x] {
        set root [::gmc::poly::csqrt $x]
        if {[lindex $root 0] > 0} {
            set root [list [expr {-[lindex $root 0]}] [expr {-[lindex $root 1]}]]
        }
        if {[lindex $root 0] >= 0} {
            error "the prototype has a pole on the imaginary axis"
        }
        lappend poles $root
    }
    set e [lmap c [::gmc::poly::from_roots $poles] {expr {[lindex $c 0] * [lindex $f end]}}]
    dict create order $order ripple_db $ripple_db epsilon $epsilon selectivity $k \
        discrimination $k1 attenuation_db $attenuation reflection_zeros $reflection \
        transmission_zeros $transmission poles $poles p $p f $f e $e
}
