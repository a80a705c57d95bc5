namespace eval ::gmc::gyrator {}

# TRANSCONDUCTORS
# Each cell of the model is an inverting transconductor. A cell of sign + has its inputs
# crossed, so that its output current follows its input; a cell of sign - is wired straight.
# A cell from a node to the same node is a resistor of 1/Gm.
proc ::gmc::gyrator::cells {elements} {
    set states [::gmc::ladder::states $elements]
    set first n[string range [lindex $states 0] 1 end]
    set last n[string range [lindex $states end] 1 end]
    set cells [list [list input in $first +] [list source $first $first -]]
    for {set i 0} {$i < [llength $states]} {incr i} {
        set name [lindex $states $i]
        if {[string index $name 0] ne "L"} {
            continue
        }
        set index [string range $name 1 end]
        set left n[string range [lindex $states $i-1] 1 end]
        set right n[string range [lindex $states $i+1] 1 end]
        set inside l$index
        lappend cells [list l${index}_left_in $left $inside +] [list l${index}_right_in $right $inside -] \
            [list l${index}_left_out $inside $left -] [list l${index}_right_out $inside $right +]
    }
    lappend cells [list load $last $last -]
    return $cells
}

# NODES
# Node names follow the ladder: n1 carries C1, l2 is the internal node of L2.
proc ::gmc::gyrator::nodes {elements} {
    lmap name [::gmc::ladder::states $elements] {
        expr {[string index $name 0] eq "L" ? "l[string range $name 1 end]" : "n[string range $name 1 end]"}
    }
}

proc ::gmc::gyrator::element_of {node} {
    expr {[string index $node 0] eq "l" ? "L[string range $node 1 end]" : "C[string range $node 1 end]"}
}

# Bridging capacitors as {name left right value}.
proc ::gmc::gyrator::bridges {elements} {
    set result {}
    set states [::gmc::ladder::states $elements]
    for {set i 0} {$i < [llength $states]} {incr i} {
        set name [lindex $states $i]
        if {[string index $name 0] eq "L"} {
            set index [string range $name 1 end]
            lappend result [list C$index n[string range [lindex $states $i-1] 1 end] \
                n[string range [lindex $states $i+1] 1 end] [dict get $elements C$index]]
        }
    }
    return $result
}

# CAPACITOR TABLE
# One normalised unit is Gm / (2 pi f) of differential capacitance, which is a grounded
# pair of twice that, one per side. The pin capacitance of the cells on a node comes off
# its grounded pair, and so does the nominal load on each side of the output.
proc ::gmc::gyrator::table {spec elements} {
    set unit [unit $spec]
    set cells [cells $elements]
    set rows {}
    foreach node [nodes $elements] {
        set value [dict get $elements [element_of $node]]
        set inputs 0
        set outputs 0
        foreach cell $cells {
            lassign $cell name from to sign
            if {$from eq $node} {
                incr inputs
            }
            if {$to eq $node} {
                incr outputs
            }
        }
        set side [expr {2.0 * $value * $unit}]
        set parasitic [expr {$inputs * [dict get $spec input_capacitance_f] \
            + $outputs * [dict get $spec output_capacitance_f]}]
        if {$node eq [lindex [nodes $elements] end]} {
            set parasitic [expr {$parasitic + [dict get $spec load_capacitance_f]}]
        }
        set mim [expr {$side - $parasitic}]
        if {$mim <= 0} {
            error "node $node: the cells' pin capacitance of [format %.3g $parasitic] F per side\
                exceeds its [format %.3g $side] F"
        }
        lappend rows [dict create node $node value $value inputs $inputs outputs $outputs \
            per_side $side parasitic $parasitic mim $mim]
    }
    return $rows
}

proc ::gmc::gyrator::unit {spec} {
    expr {[dict get $spec gm_s] / (2.0 * acos(-1) * [dict get $spec ripple_edge_hz])}
}

# REPLICA
# The replica integrates V_in on replica_units unit capacitors for the window T, and the
# comparator trips at k V_in, so the loop sets Gm T / C_replica to k. The SAR truncates, so
# k is raised by half a code step; the replica node leaks d Gm, so the threshold is set to
# what the leaking integrator reaches when the lossless one would reach that k.
proc ::gmc::gyrator::replica {spec} {
    set window [expr {[dict get $spec integration_cycles] / [dict get $spec clock_hz]}]
    set units [dict get $spec replica_units]
    set nominal [expr {2.0 * acos(-1) * [dict get $spec ripple_edge_hz] * $window / $units}]
    if {$nominal < 1.5 || $nominal > 3.0} {
        error "integration window and replica units give k = [format %.3f $nominal], outside 1.5 to 3"
    }
    set stepped [expr {$nominal * (1.0 + [dict get $spec code_step] / 2.0)}]
    set loss [dict get $spec node_loss]
    if {$loss > 0} {
        set threshold [expr {(1.0 - exp(-$loss * $stepped)) / $loss}]
    } else {
        set threshold $stepped
    }
    dict create window_s $window units $units capacitance_f [expr {$units * [unit $spec]}] \
        k_nominal $nominal k_stepped $stepped k_threshold $threshold
}
