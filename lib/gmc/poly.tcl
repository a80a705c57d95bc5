namespace eval ::gmc::poly {}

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

# REAL POLYNOMIALS
# Coefficients are kept in ascending powers of s.
proc ::gmc::poly::scale {p factor} {
    lmap a $p {expr {$a * $factor}}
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

proc ::gmc::poly::evaluate {p z} {
    set value {0.0 0.0}
    for {set i [expr {[llength $p] - 1}]} {$i >= 0} {incr i -1} {
        set value [cadd [cmul $value $z] [list [lindex $p $i] 0.0]]
    }
    return $value
}
