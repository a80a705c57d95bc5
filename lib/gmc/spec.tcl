namespace eval ::gmc::spec {
    # Key, kind and range of every entry of a filter specification.
    variable table {
        order               integer  {odd 3 11}
        ripple_db           number   {range 0.01 1}
        stopband_ratio      number   {range 1.05 3}
        stopband_db         number   {range 0 100}
        ripple_edge_hz      number   {above 0}
        ripple_from_hz      number   {above 0}
        ripple_to_hz        number   {above 0}
        edge_below_hz       number   {above 0}
        stopband_from_hz    number   {above 0}
        stopband_to_hz      number   {above 0}
        kit                 word     {kit}
        gm_s                number   {above 0}
        node_loss           number   {range 0 0.05}
        input_capacitance_f number   {range 0 1e-9}
        output_capacitance_f number  {range 0 1e-9}
        load_capacitance_f  number   {range 0 1e-9}
        excess_delay_s      number   {range 0 1e-7}
        compensation        word     {choice lead fitted none}
        fit_stopband_db     number   {above 0}
        code_step           number   {range 0 0.2}
        clock_hz            number   {above 0}
        integration_cycles  integer  {range 1 1000}
        replica_units       integer  {range 1 4}
    }
    variable kits {ihp-sg13g2}
    variable keys {}
    foreach {key kind range} $table {
        dict set keys $key [list $kind $range]
    }
}

# READING
# A specification is a plain file of "key value" lines, with # comments.
proc ::gmc::spec::read {path} {
    variable keys
    set spec [entries $path specification $keys {apply {{key value number} {::gmc::spec::check_value $key $value}}}]
    check_whole $spec $path
    return $spec
}

# Entries of such a file, each passed with its line number through the check, which returns the value.
proc ::gmc::spec::entries {path what keys check} {
    if {![file isfile $path]} {
        error "$what $path does not exist"
    }
    set stream [open $path r]
    set text [::read $stream]
    close $stream
    set entries {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq {}} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "$path line $number: expected a key and one value, got '$line'"
        }
        lassign $line key value
        if {![dict exists $keys $key]} {
            error "$path line $number: unknown key $key"
        }
        if {[dict exists $entries $key]} {
            error "$path line $number: $key is given twice"
        }
        dict set entries $key [{*}$check $key $value $number]
    }
    return $entries
}

proc ::gmc::spec::check_value {key value} {
    variable keys
    variable kits
    lassign [dict get $keys $key] kind range
    switch -- $kind {
        integer {
            if {![regexp {^[0-9]+$} $value]} {
                error "$key: '$value' is not a whole number"
            }
            set value [scan $value %d]
        }
        number {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "$key: '$value' is not a number"
            }
            set value [expr {double($value)}]
        }
    }
    switch -- [lindex $range 0] {
        odd {
            lassign [lrange $range 1 2] low high
            if {$value < $low || $value % 2 == 0} {
                error "$key: $value is not an odd number of at least $low"
            }
            if {$value > $high} {
                error "$key: $value is above $high, the highest that gmc synthesises"
            }
        }
        above {
            if {$value <= [lindex $range 1]} {
                error "$key: $value is not above [lindex $range 1]"
            }
        }
        range {
            lassign [lrange $range 1 2] low high
            if {$value < $low || $value > $high} {
                error "$key: $value is outside $low to $high"
            }
        }
        choice {
            if {$value ni [lrange $range 1 end]} {
                error "$key: $value is not one of [join [lrange $range 1 end] {, }]"
            }
        }
        kit {
            if {$value ni $kits} {
                error "kit: $value is not a kit this tool knows (it knows [join $kits {, }])"
            }
        }
    }
    return $value
}

proc ::gmc::spec::check_whole {spec path} {
    variable keys
    set stopband [lmap key {stopband_ratio stopband_db} {
        if {[dict exists $spec $key]} {set key} else continue
    }]
    if {[llength $stopband] != 1} {
        error "$path: give exactly one of stopband_ratio and stopband_db"
    }
    foreach key [dict keys $keys] {
        if {$key in {stopband_ratio stopband_db}} {
            continue
        }
        if {![dict exists $spec $key]} {
            error "$path: $key is missing"
        }
    }
    if {[dict exists $spec stopband_db] && [dict get $spec stopband_db] <= [dict get $spec ripple_db]} {
        error "$path: stopband_db must lie above ripple_db"
    }
    check_range $spec $path
    foreach {low high} {ripple_from_hz ripple_to_hz ripple_to_hz edge_below_hz stopband_from_hz stopband_to_hz} {
        if {[dict get $spec $low] >= [dict get $spec $high]} {
            error "$path: $low must lie below $high"
        }
    }
}

# The stopband ratio and the stopband attenuation follow from each other at a given order and
# ripple, so the one not given must lie in its range too.
proc ::gmc::spec::check_range {spec path} {
    variable keys
    set order [dict get $spec order]
    set ratio [stopband_ratio $spec]
    lassign [lindex [dict get $keys stopband_ratio] 1] - low high
    if {$ratio < $low || $ratio > $high} {
        error "$path: stopband_db [dict get $spec stopband_db] at order $order needs a stopband edge of\
            [format %.4f $ratio] times the ripple edge, outside $low to $high"
    }
    set attenuation [stopband_db $spec]
    set highest [lindex [dict get $keys stopband_db] 1 2]
    if {$attenuation > $highest + 1e-9} {
        error "$path: stopband_ratio $ratio at order $order gives [format %.2f $attenuation] dB of stopband\
            attenuation, above $highest dB"
    }
}

# DERIVED VALUES
# Stopband ratio from either form of the stopband entry.
proc ::gmc::spec::stopband_ratio {spec} {
    if {[dict exists $spec stopband_ratio]} {
        return [dict get $spec stopband_ratio]
    }
    set passband [::gmc::elliptic::epsilon [dict get $spec ripple_db]]
    set stopband [::gmc::elliptic::epsilon [dict get $spec stopband_db]]
    expr {1.0 / [::gmc::elliptic::selectivity [dict get $spec order] [expr {$passband / $stopband}]]}
}

proc ::gmc::spec::stopband_db {spec} {
    if {[dict exists $spec stopband_db]} {
        return [dict get $spec stopband_db]
    }
    ::gmc::elliptic::attenuation_db [::gmc::elliptic::epsilon [dict get $spec ripple_db]] \
        [::gmc::elliptic::discrimination [dict get $spec order] [expr {1.0 / [stopband_ratio $spec]}]]
}

# Ripple band and edge ceiling, in units of the ripple edge.
proc ::gmc::spec::band {spec} {
    set edge [dict get $spec ripple_edge_hz]
    lmap key {ripple_from_hz ripple_to_hz edge_below_hz} {
        expr {[dict get $spec $key] / $edge}
    }
}
