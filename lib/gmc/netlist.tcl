namespace eval ::gmc::netlist {
    # Key, kind and range of every entry of a cell specification.
    variable table {
        gm_s                     number   {above 0}
        top_ratio                number   {above 1}
        bottom_ratio             number   {range 0 1}
        max_step                 number   {range 0 0.2}
        dac_max_step             number   {range 0 0.2}
        cell_devices             integer  {range 1 1000}
        dac_devices              integer  {range 1 1000}
        inverter_area_nmos       number   {above 0}
        inverter_area_pmos       number   {above 0}
        inverter_lengths_nmos    numbers  {}
        inverter_lengths_pmos    numbers  {}
        headroom_reserve         number   {range 0 1}
        load_ratio               number   {above 1}
        cross_ratio              number   {above 0}
        link_nmos                size     {}
        link_pmos                size     {}
        tail_pmos                size     {}
        tail_nmos                size     {}
        bias_capacitor_side      number   {above 0}
        matching_nmos            number   {above 0}
        tracking                 number   {range 0 0.5}
        tracking_sigmas          number   {above 0}
        line_lengths             numbers  {}
        line_finger              number   {above 0}
        line_saturation          number   {range 0 1}
        coarse_ratio             number   {range 1.01 4}
        diode_multiple           integer  {range 1 100}
        fine_carry_margin        number   {range 0 0.5}
        fine_finger              length   {}
        switch_finger            number   {above 0}
        reference_ratio          integer  {range 2 100}
        reference_nmos           size     {}
        reference_pmos           size     {}
        reference_start          size     {}
        reference_resistor_width number   {above 0}
        reference_trim           number   {range 0.5 2}
        decoupling_side          number   {above 0}
        logic_nmos               size     {}
        logic_pmos               size     {}
        select_finger            number   {above 0}
        max_finger               number   {above 0}
        min_finger               number   {above 0}
        inverter_parts           integer  {range 1 16}
    }
    variable code_ports "coarse1 coarse0 fine5 fine4 fine3 fine2 fine1 fine0"
    # Sheet resistance of rppd, ohm per square, and the slope factor of the reference's nmos pair.
    variable sheets {typ 260.0 bcs 234.0 wcs 286.0}
    variable slope_factor 1.3
}

# READING
proc ::gmc::netlist::read {path} {
    variable table
    set kinds {}
    foreach {key kind range} $table {
        dict set kinds $key [list $kind $range]
    }
    set design [::gmc::spec::entries $path "cell specification" $kinds [list apply {{path kinds key value number} {
        if {[catch {::gmc::netlist::check $key {*}[dict get $kinds $key] $value} message]} {
            error "$path line $number: $message"
        }
        return $value
    }} $path $kinds]]
    foreach key [dict keys $kinds] {
        if {![dict exists $design $key]} {
            error "$path: $key is missing"
        }
    }
    return $design
}

proc ::gmc::netlist::check {key kind range value} {
    switch -- $kind {
        number {
            if {![string is double -strict $value]} {
                error "$key: '$value' is not a number"
            }
            lassign $range test low high
            if {$test eq "above" && $value <= $low} {
                error "$key: $value is not above $low"
            }
            if {$test eq "range" && ($value < $low || $value > $high)} {
                error "$key: $value is outside $low to $high"
            }
        }
        integer {
            if {![string is integer -strict $value]} {
                error "$key: '$value' is not a whole number"
            }
            lassign $range test low high
            if {$value < $low || $value > $high} {
                error "$key: $value is outside $low to $high"
            }
        }
        numbers - integers {
            set test [expr {$kind eq "numbers" ? "double" : "integer"}]
            if {$range eq {} && [llength $value] < 1} {
                error "$key: expected at least one value, got 0"
            }
            if {$range ne {} && [llength $value] != $range} {
                error "$key: expected $range values, got [llength $value]"
            }
            foreach item $value {
                if {![string is $test -strict $item] || $item <= 0} {
                    error "$key: '$item' is not a positive [expr {$kind eq "numbers" ? "number" : "whole number"}]"
                }
            }
        }
        length {
            if {[catch {dict size $value}] || [lsort [dict keys $value]] ne {l w}} {
                error "$key: expected w and l, got '$value'"
            }
            foreach part {w l} {
                if {![string is double -strict [dict get $value $part]] || [dict get $value $part] <= 0} {
                    error "$key: $part '[dict get $value $part]' is not a positive number"
                }
            }
        }
        size {
            if {[catch {dict size $value}] || [lsort [dict keys $value]] ne {l ng w}} {
                error "$key: expected w, l and ng, got '$value'"
            }
            foreach part {w l} {
                if {![string is double -strict [dict get $value $part]] || [dict get $value $part] <= 0} {
                    error "$key: $part '[dict get $value $part]' is not a positive number"
                }
            }
            if {![string is integer -strict [dict get $value ng]] || [dict get $value ng] < 1} {
                error "$key: ng '[dict get $value ng]' is not a positive whole number"
            }
        }
    }
}

# SIZES
proc ::gmc::netlist::um {x} {
    set text [format %.3f $x]
    regsub {0+$} $text {} text
    regsub {\.$} $text {} text
    return ${text}u
}

proc ::gmc::netlist::device {name d g s kind spec} {
    set bulk [expr {$kind eq "pmos" ? "vdda" : "vssa"}]
    format "X%s %s %s %s %s sg13_lv_%s w=%s l=%s ng=%d" $name $d $g $s $bulk $kind \
        [um [dict get $spec w]] [um [dict get $spec l]] [dict get $spec ng]
}

# A width in the fewest fingers no wider than the largest finger, their count a multiple of PARTS,
# each finger rounded to 10 nm so that the layout draws it on the grid.
proc ::gmc::netlist::sized {design width length {parts 1}} {
    set count [expr {int(ceil($width / [dict get $design max_finger] - 1e-9))}]
    set count [expr {$parts * int(ceil($count / double($parts)))}]
    set finger [expr {round(100.0 * $width / $count) / 100.0}]
    list w [expr {round(100.0 * $finger * $count) / 100.0}] l $length ng $count
}

# Fingers of the given width, each of the given length.
proc ::gmc::netlist::fingers {width length count} {
    list w [expr {$width * $count}] l $length ng $count
}

# The CM load has the output inverter's lengths at a fraction of its W/L, and the cross-coupled
# inverter a ratio of the diode-connected one, each rounded to 10 nm.
proc ::gmc::netlist::load_sizes {design sizes} {
    set loads {}
    foreach kind {nmos pmos} {
        set inverter [dict get $sizes inverter_$kind]
        set load [expr {round(100.0 * [dict get $inverter w] / [dict get $design load_ratio]) / 100.0}]
        set cross [expr {round(100.0 * $load * [dict get $design cross_ratio]) / 100.0}]
        dict set loads load_$kind [list w $load l [dict get $inverter l] ng 1]
        dict set loads cross_$kind [list w $cross l [dict get $inverter l] ng 1]
    }
    return $loads
}

# TABLE LOOKUP
# Every device is read at a drain voltage of 0.3 V, in saturation at the currents of the cell.
proc ::gmc::netlist::operating {table length width current} {
    if {!([string is double -strict $current] && $current > 0)} {
        error "no operating point for a current of '$current'"
    }
    set low 0.0
    set high [lindex [dict get $table vgs] end]
    if {[dict get [::gmc::gmid::point $table $length $high 0.3] id_per_w] * $width < $current} {
        error "[dict get $table path]: a device of $width/$length um cannot carry [format %.3g $current] A"
    }
    for {set i 0} {$i < 40} {incr i} {
        set vgs [expr {($low + $high) / 2}]
        set point [::gmc::gmid::point $table $length $vgs 0.3]
        if {[dict get $point id_per_w] * $width < $current} {
            set low $vgs
        } else {
            set high $vgs
        }
    }
    dict create vgs $vgs gm_id [dict get $point gm_id]
}

# The highest gm/ID of a length, at weak inversion.
proc ::gmc::netlist::weak_gm_id {table length} {
    set best 0.0
    foreach vgs [dict get $table vgs] {
        if {$vgs > 0} {
            set best [expr {max($best, [dict get [::gmc::gmid::point $table $length $vgs 0.3] gm_id])}]
        }
    }
    return $best
}

# CELL ESTIMATE
# The half's current divides between the input and output inverters and the CM load in the ratio of
# their widths. Gm is the mean of the output inverter's nmos and pmos gm, and the headroom is the
# supply less the two gate voltages of the inverter.
proc ::gmc::netlist::cell_point {design sizes tables current} {
    lassign $tables nmos pmos vdd
    set share [expr {2.0 + 2.0 * (1.0 + [dict get $design cross_ratio]) / [dict get $design load_ratio]}]
    set branch [expr {$current / $share}]
    set n [dict get $sizes inverter_nmos]
    set p [dict get $sizes inverter_pmos]
    set on [operating $nmos [dict get $n l] [dict get $n w] $branch]
    set op [operating $pmos [dict get $p l] [dict get $p w] $branch]
    set gm [expr {([dict get $on gm_id] + [dict get $op gm_id]) * $branch / 2.0}]
    dict create gm_s $gm headroom_v [expr {$vdd - [dict get $on vgs] - [dict get $op vgs]}] \
        gm_id [expr {([dict get $on gm_id] + [dict get $op gm_id]) / 2.0}]
}

# Half current for a Gm, by bisection in log current.
proc ::gmc::netlist::current_for {design sizes tables gm} {
    set low [expr {log(1e-9)}]
    set high [expr {log(1e-4)}]
    for {set i 0} {$i < 50} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[dict get [cell_point $design $sizes $tables [expr {exp($middle)}]] gm_s] < $gm} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {exp($high)}
}

# CHOICES
# Of the candidate lengths that keep the headroom at slow and the top code, the pair with the least
# gm/ID at the target, for the large-signal row. Widths keep each device's gate area.
proc ::gmc::netlist::choose_inverters {design slow} {
    set target [dict get $design gm_s]
    set chosen {}
    set widest {}
    foreach ln [dict get $design inverter_lengths_nmos] {
        foreach lp [dict get $design inverter_lengths_pmos] {
            set sizes [dict create \
                inverter_nmos [sized $design [expr {[dict get $design inverter_area_nmos] / $ln}] $ln \
                    [dict get $design inverter_parts]] \
                inverter_pmos [sized $design [expr {[dict get $design inverter_area_pmos] / $lp}] $lp \
                    [dict get $design inverter_parts]]]
            set top [current_for $design $sizes $slow [expr {$target * [dict get $design top_ratio]}]]
            set left [expr {[dict get [cell_point $design $sizes $slow $top] headroom_v] - [dict get $design headroom_reserve]}]
            set middle [current_for $design $sizes $slow $target]
            set gm_id [dict get [cell_point $design $sizes $slow $middle] gm_id]
            if {$widest eq {} || $left > [lindex $widest 1]} {
                set widest [list $sizes $left]
            }
            if {$left >= 0 && ($chosen eq {} || $gm_id < [dict get $chosen inverter_gm_id])} {
                set chosen [dict merge $sizes [dict create inverter_gm_id $gm_id headroom_left_v $left]]
            }
        }
    }
    if {$chosen ne {}} {
        dict set chosen headroom_widest_v [lindex $widest 1]
    }
    if {$chosen eq {}} {
        lassign $widest sizes left
        return [dict merge $sizes [dict create inverter_gm_id 0 headroom_left_v $left headroom_widest_v $left \
            missed [format "the inverters leave %.0f mV of headroom at slow and the top code against at least 0 mV" \
                [expr {1000 * $left}]]]]
    }
    return $chosen
}

# M8's gate area holds gm_tracking at the weak inversion of fast, where each cell's current follows its
# own threshold: the two cells' M8 pairs differ by one device's sigma. Its length is the longest whose
# saturation voltage, taken as 2 ID/gm, stays under the limit at slow and the top code.
proc ::gmc::netlist::choose_line {design sizes slow fast} {
    lassign $fast nmos_fast
    lassign $slow nmos_slow
    set top [current_for $design $sizes $slow [expr {[dict get $design gm_s] * [dict get $design top_ratio]}]]
    set chosen {}
    set least {}
    foreach length [lsort -real -decreasing [dict get $design line_lengths]] {
        set gm_id [weak_gm_id $nmos_fast $length]
        set area [expr {pow([dict get $design tracking_sigmas] * $gm_id * [dict get $design matching_nmos] \
            / [dict get $design tracking], 2)}]
        set count [expr {int(ceil($area / $length / [dict get $design line_finger] - 1e-9))}]
        set line [fingers [dict get $design line_finger] $length $count]
        set saturation [expr {2.0 / [dict get [operating $nmos_slow $length [dict get $line w] $top] gm_id]}]
        set result [dict create line_nmos $line line_gm_id $gm_id line_area $area line_saturation_v $saturation \
            half_top_a $top]
        if {$chosen eq {} && $saturation <= [dict get $design line_saturation]} {
            set chosen $result
        }
        if {$least eq {} || $saturation < [dict get $least line_saturation_v]} {
            set least $result
        }
    }
    if {$chosen ne {}} {
        dict set chosen line_least_saturation_v [dict get $least line_saturation_v]
        return $chosen
    }
    dict set least line_least_saturation_v [dict get $least line_saturation_v]
    dict set least missed [format "M8 needs %.1f mV to saturate at slow and the top code against at most %.1f mV" \
        [expr {1000 * [dict get $least line_saturation_v]}] [expr {1000 * [dict get $design line_saturation]}]]
    return $least
}

# The fine field is the narrowest whose step at the bottom of a range, (ratio - 1) / 2^bits of the
# current, keeps the DAC step limit. The diode copies step by the coarse ratio in whole fingers.
proc ::gmc::netlist::choose_dac {design sizes} {
    set ratio [dict get $design coarse_ratio]
    set bits 1
    while {($ratio - 1) / (1 << $bits) > [dict get $design dac_max_step] && $bits < 10} {
        incr bits
    }
    set base [expr {int(ceil((1 << $bits) / ($ratio - 1) * (1 + [dict get $design fine_carry_margin]) - 1e-9))}]
    set unit 0
    for {set m 1} {$m <= 64} {incr m} {
        set whole 1
        for {set j 1} {$j <= 3} {incr j} {
            set value [expr {$m * pow($ratio, $j)}]
            if {abs($value - round($value)) > 1e-6} {
                set whole 0
            }
        }
        if {$whole} {
            set unit $m
            break
        }
    }
    set result [dict create fine_bits $bits fine_base $base]
    if {!$unit} {
        dict set result missed "the coarse ratio $ratio gives no whole diode fingers up to 64"
        set unit 1
    }
    set diodes {}
    for {set range 0} {$range < 4} {incr range} {
        lappend diodes [expr {int(round($unit * [dict get $design diode_multiple] * pow($ratio, 3 - $range)))}]
    }
    dict set result diode_fingers $diodes
    return $result
}

# Reference current of the beta multiplier at a corner, from the tables: the gate voltage of RN1
# less that of RN2, which is K times wider, falls across the resistor. The body effect of RN2 is left out.
proc ::gmc::netlist::reference_current {design sizes tables} {
    lassign $tables nmos pmos vdd temp sheet
    set size [dict get $design reference_nmos]
    set wide [expr {[dict get $size w] * [dict get $design reference_ratio]}]
    set resistance [expr {$sheet * [dict get $sizes reference_length] / [dict get $design reference_resistor_width]}]
    set low [expr {log(1e-9)}]
    set high [expr {log(1e-4)}]
    for {set i 0} {$i < 50} {incr i} {
        set middle [expr {($low + $high) / 2}]
        set current [expr {exp($middle)}]
        set narrow [dict get [operating $nmos [dict get $size l] [dict get $size w] $current] vgs]
        set broad [dict get [operating $nmos [dict get $size l] $wide $current] vgs]
        if {$narrow - $broad > $current * $resistance} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {exp($low)}
}

# The resistor sets the DAC's level. Its length puts the needed range, from the bottom Gm at fast to
# the top Gm at slow, in the middle of the DAC's range in ratio, so that both ends keep the same margin.
proc ::gmc::netlist::choose_reference {design sizes slow fast} {
    set target [dict get $design gm_s]
    set low [current_for $design $sizes $fast [expr {$target * [dict get $design bottom_ratio]}]]
    set high [current_for $design $sizes $slow [expr {$target * [dict get $design top_ratio]}]]
    set last [expr {[codes $sizes] - 1}]
    set shortest [expr {log(1.0)}]
    set longest [expr {log(2000.0)}]
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {($shortest + $longest) / 2}]
        dict set sizes reference_length [expr {exp($middle)}]
        set under [expr {$low / [half_current $design $sizes 0 $fast]}]
        set over [expr {[half_current $design $sizes $last $slow] / $high}]
        if {$under < $over} {
            set shortest $middle
        } else {
            set longest $middle
        }
    }
    set length [expr {round(100.0 * exp($middle) * [dict get $design reference_trim]) / 100.0}]
    dict set sizes reference_length $length
    set margin [expr {min($low / [half_current $design $sizes 0 $fast], [half_current $design $sizes $last $slow] / $high)}]
    set result [dict create reference_length $length range_margin $margin \
        reference_resistance [expr {[dict get $::gmc::netlist::sheets typ] * $length / [dict get $design reference_resistor_width]}]]
    if {$margin < 1.0} {
        dict set result missed [format "the DAC's range misses the needed range by %.1f%% at an end" \
            [expr {100 * (1 - $margin)}]]
    }
    return $result
}

# Half current at a code. The DAC current is the reference times the fine mirror's W/L over the
# reference's at the fine code. The selected diode copy sets vtune_n with its drain on its gate, while
# M8 sits at the foot of the half, so M8 is read at the foot's voltage, which the half's own
# headroom sets, less 50 mV across M6.
proc ::gmc::netlist::half_current {design sizes code tables} {
    lassign $tables nmos pmos vdd
    set fine_count [expr {1 << [dict get $sizes fine_bits]}]
    set coarse [expr {$code / $fine_count}]
    set fine [expr {$code % $fine_count}]
    set unit [dict get $design fine_finger]
    set reference [dict get $design reference_pmos]
    set mirror [expr {([dict get $sizes fine_base] + $fine) * double([dict get $unit w]) / [dict get $unit l] \
        / (double([dict get $reference w]) / [dict get $reference l])}]
    set dac [expr {[reference_current $design $sizes $tables] * $mirror}]
    set line [dict get $sizes line_nmos]
    set length [dict get $line l]
    set diode [expr {[lindex [dict get $sizes diode_fingers] $coarse] * double([dict get $design line_finger])}]
    set low 0.0
    set high $vdd
    for {set i 0} {$i < 40} {incr i} {
        set gate [expr {($low + $high) / 2}]
        if {[dict get [::gmc::gmid::point $nmos $length $gate [expr {max(0.02, $gate)}]] id_per_w] * $diode < $dac} {
            set low $gate
        } else {
            set high $gate
        }
    }
    set foot 0.3
    for {set i 0} {$i < 4} {incr i} {
        set current [expr {[dict get [::gmc::gmid::point $nmos $length $gate $foot] id_per_w] * [dict get $line w]}]
        set foot [expr {max(0.02, min($vdd, [dict get [cell_point $design $sizes $tables $current] headroom_v] - 0.05))}]
    }
    return $current
}

proc ::gmc::netlist::codes {sizes} {
    expr {4 << [dict get $sizes fine_bits]}
}

# Gm at a code from the tables of one corner, kept so that no code is estimated twice.
proc ::gmc::netlist::estimator {design sizes tables} {
    variable estimates
    set key [list [dict get [lindex $tables 0] path] [dict get [lindex $tables 1] path] [lindex $tables 2] $sizes]
    list apply {{design sizes tables key code} {
        if {![info exists ::gmc::netlist::estimates($key,$code)]} {
            set ::gmc::netlist::estimates($key,$code) [dict get [::gmc::netlist::cell_point $design $sizes $tables \
                [::gmc::netlist::half_current $design $sizes $code $tables]] gm_s]
        }
        set ::gmc::netlist::estimates($key,$code)
    }} $design $sizes $tables $key
}

# Every size of the cell and the DAC, and the misses of the choices.
proc ::gmc::netlist::size {design slow fast} {
    set sizes [choose_inverters $design $slow]
    set missed {}
    if {[dict exists $sizes missed]} {
        lappend missed [dict get $sizes missed]
        dict unset sizes missed
    }
    foreach step {line dac reference} {
        switch -- $step {
            line {set choice [choose_line $design $sizes $slow $fast]}
            dac {set choice [choose_dac $design $sizes]}
            reference {set choice [choose_reference $design $sizes $slow $fast]}
        }
        if {[dict exists $choice missed]} {
            lappend missed [dict get $choice missed]
            dict unset choice missed
        }
        set sizes [dict merge $sizes $choice]
    }
    list $sizes $missed
}

# NETLISTS
proc ::gmc::netlist::half_lines {design sizes half in1 in2 out} {
    set n [dict get $sizes inverter_nmos]
    set p [dict get $sizes inverter_pmos]
    list \
        [device M1$half bias$half $in1 top$half pmos $p] \
        [device M2$half bias$half $in1 bottom$half nmos $n] \
        [device M3$half $out $in2 top$half pmos $p] \
        [device M4$half $out $in2 bottom$half nmos $n] \
        [device M5$half top$half bias$half vdda pmos [dict get $design tail_pmos]] \
        [device M6$half bottom$half bias$half foot$half nmos [dict get $design tail_nmos]] \
        [device M8$half foot$half vtune_n vssa nmos [dict get $sizes line_nmos]]
}

proc ::gmc::netlist::dac_ports {sizes} {
    set ports {coarse1 coarse0}
    for {set bit [expr {[dict get $sizes fine_bits] - 1}]} {$bit >= 0} {incr bit -1} {
        lappend ports fine$bit
    }
    return $ports
}

proc ::gmc::netlist::dac_lines {design sizes} {
    set reference_nmos [dict get $design reference_nmos]
    set ratio [dict get $design reference_ratio]
    set wide [list w [expr {[dict get $reference_nmos w] * $ratio}] l [dict get $reference_nmos l] \
        ng [expr {[dict get $reference_nmos ng] * $ratio}]]
    set lines [list "* reference"]
    lappend lines [device RN1 reference_n reference_n vssa nmos $reference_nmos]
    lappend lines [device RN2 reference_p reference_n degenerate nmos $wide]
    lappend lines [format "XRR degenerate vssa vssa rppd w=%se-6 l=%se-6" [dict get $design reference_resistor_width] \
        [dict get $sizes reference_length]]
    lappend lines [device RP1 reference_p reference_p vdda pmos [dict get $design reference_pmos]]
    lappend lines [device RP2 reference_n reference_p vdda pmos [dict get $design reference_pmos]]
    lappend lines [device RS reference_n vssa vdda pmos [dict get $design reference_start]]
    lappend lines "* code buffers on VDDA"
    set ports [dac_ports $sizes]
    foreach port $ports {
        lappend lines [device B${port}P ${port}_b $port vdda pmos [dict get $design logic_pmos]]
        lappend lines [device B${port}N ${port}_b $port vssa nmos [dict get $design logic_nmos]]
    }
    foreach port {coarse1 coarse0} {
        lappend lines [device B${port}TP ${port}_t ${port}_b vdda pmos [dict get $design logic_pmos]]
        lappend lines [device B${port}TN ${port}_t ${port}_b vssa nmos [dict get $design logic_nmos]]
    }
    lappend lines "* fine mirror"
    set unit [dict get $design fine_finger]
    set switch [dict get $design switch_finger]
    set base [dict get $sizes fine_base]
    lappend lines [device F vtune_n reference_p fine_base pmos [fingers [dict get $unit w] [dict get $unit l] $base]]
    lappend lines [device SF fine_base vssa vdda pmos [fingers $switch 0.13 $base]]
    for {set bit 0} {$bit < [dict get $sizes fine_bits]} {incr bit} {
        set count [expr {1 << $bit}]
        lappend lines [device F$bit vtune_n reference_p fine_source$bit pmos [fingers [dict get $unit w] [dict get $unit l] $count]]
        lappend lines [device S$bit fine_source$bit fine${bit}_b vdda pmos [fingers $switch 0.13 $count]]
    }
    lappend lines "* diode copies of M8, one selected by the coarse bits"
    set line [dict get $sizes line_nmos]
    set finger [expr {double([dict get $line w]) / [dict get $line ng]}]
    foreach range {0 1 2 3} count [dict get $sizes diode_fingers] {
        set high [expr {$range & 2 ? "coarse1_t" : "coarse1_b"}]
        set low [expr {$range & 1 ? "coarse0_t" : "coarse0_b"}]
        set select [sized $design [expr {$count * [dict get $design select_finger]}] 0.13]
        lappend lines [device D$range diode$range vtune_n vssa nmos [fingers $finger [dict get $line l] $count]]
        lappend lines [device E${range}A vtune_n $high select$range nmos $select]
        lappend lines [device E${range}B select$range $low diode$range nmos $select]
    }
    lappend lines "* line decoupling"
    lappend lines [format "XCD vtune_n vssa cap_cmim w=%su l=%su" [dict get $design decoupling_side] \
        [dict get $design decoupling_side]]
    return $lines
}

proc ::gmc::netlist::cells {design sizes source} {
    set header "* Written by gmc netlist from $source and its gm/ID tables. Do not edit."
    set loads [load_sizes $design $sizes]
    set lines [list $header ".subckt gm_cell inp inn outp outn vtune_n vdda vssa"]
    lappend lines "* half a drives outp, half b drives outn"
    set lines [concat $lines [half_lines $design $sizes a inp inn outp] [half_lines $design $sizes b inn inp outn]]
    lappend lines "* bias capacitor"
    lappend lines [format "XCB biasa biasb cap_cmim w=%su l=%su" [dict get $design bias_capacitor_side] \
        [dict get $design bias_capacitor_side]]
    lappend lines "* tail links"
    lappend lines [device MC1 topa vssa topb pmos [dict get $design link_pmos]]
    lappend lines [device MC2 bottoma vdda bottomb nmos [dict get $design link_nmos]]
    lappend lines "* common-mode load fed from the tail nodes"
    foreach {half out other} {a outp outn b outn outp} {
        lappend lines [device LD${half}P $out $out top$half pmos [dict get $loads load_pmos]]
        lappend lines [device LD${half}N $out $out bottom$half nmos [dict get $loads load_nmos]]
        lappend lines [device LX${half}P $out $other top$half pmos [dict get $loads cross_pmos]]
        lappend lines [device LX${half}N $out $other bottom$half nmos [dict get $loads cross_nmos]]
    }
    lappend lines ".ends gm_cell"
    set cells [dict create gm_cell.spice "[join $lines \n]\n"]

    set lines [list $header ".subckt gm_cell_single inp inn out vtune_n vdda vssa"]
    set lines [concat $lines [half_lines $design $sizes a inp inn out]]
    lappend lines ".ends gm_cell_single"
    dict set cells gm_cell_single.spice "[join $lines \n]\n"

    set lines [list $header ".subckt tune_dac [dac_ports $sizes] vtune_n vdda vssa"]
    set lines [concat $lines [dac_lines $design $sizes]]
    lappend lines ".ends tune_dac"
    dict set cells tune_dac.spice "[join $lines \n]\n"
    return $cells
}

# The gates of M8 in eleven more cells, the rest of a line that twelve cells share, for the benches.
proc ::gmc::netlist::line_load {sizes source} {
    set lines [list "* Written by gmc netlist from $source and its gm/ID tables. Do not edit."]
    lappend lines "* Each copy of M8 holds its drain at 0.4 V, near the foot of a half, so that its gate capacitance"
    lappend lines "* is that of M8 in a cell. Nothing else of a cell reaches the line."
    lappend lines ".subckt line_load vtune_n vssa"
    lappend lines "vfoot foot vssa 0.4"
    for {set cell 1} {$cell <= 11} {incr cell} {
        foreach half {a b} {
            lappend lines [device L$cell$half foot vtune_n vssa nmos [dict get $sizes line_nmos]]
        }
    }
    lappend lines ".ends line_load"
    return "[join $lines \n]\n"
}

# SIZING LIMITS
# Gm at the top code must reach the top ratio at every corner and Gm at the bottom code stay under
# the bottom ratio at every corner, so the least top and the greatest bottom are judged. The step
# is the greatest at the codes around the one nearest target at any corner, against the DAC's step
# limit. Every finger must lie within the finger limits and each cell within its device count.
# estimates holds, for each corner, a command that gives Gm at a code. Each limit missed is one line
# of the list returned.
proc ::gmc::netlist::limits {design estimates cells {codes 256}} {
    set target [dict get $design gm_s]
    set last [expr {$codes - 1}]
    set report {}
    set missed {}
    set least_top {}
    set greatest_bottom {}
    set greatest_step {}
    dict for {corner gm_of} $estimates {
        set top [{*}$gm_of $last]
        set bottom [{*}$gm_of 0]
        if {![::gmc::gmid::numbers [list $top $bottom]] || $top <= $bottom} {
            error "the estimate at $corner gives no rising Gm from the bottom to the top code"
        }
        dict set report ${corner}_top_us [expr {$top * 1e6}]
        dict set report ${corner}_bottom_us [expr {$bottom * 1e6}]
        if {$least_top eq {} || $top < [lindex $least_top 1]} {
            set least_top [list $corner $top]
        }
        if {$greatest_bottom eq {} || $bottom > [lindex $greatest_bottom 1]} {
            set greatest_bottom [list $corner $bottom]
        }
        if {$top < $target || $bottom > $target} {
            continue
        }
        # code nearest target, by bisection on the estimated Gm
        set low 0
        set high $last
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[{*}$gm_of $middle] <= $target} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set step 0.0
        foreach code [list [expr {max(0, $low - 1)}] $low $high] {
            set next [expr {min($last, $code + 1)}]
            if {$next > $code} {
                set step [expr {max($step, [{*}$gm_of $next] / [{*}$gm_of $code] - 1.0)}]
            }
        }
        dict set report ${corner}_target_code $low
        dict set report ${corner}_step_pct [expr {100 * $step}]
        if {$greatest_step eq {} || $step > [lindex $greatest_step 1]} {
            set greatest_step [list $corner $step]
        }
    }
    lassign $least_top corner top
    if {$top < [dict get $design top_ratio] * $target} {
        lappend missed [format "Gm at the top code at %s is %.2f uS against at least %.2f uS" \
            $corner [expr {$top * 1e6}] [expr {[dict get $design top_ratio] * $target * 1e6}]]
    }
    lassign $greatest_bottom corner bottom
    if {$bottom > [dict get $design bottom_ratio] * $target} {
        lappend missed [format "Gm at the bottom code at %s is %.2f uS against at most %.2f uS" \
            $corner [expr {$bottom * 1e6}] [expr {[dict get $design bottom_ratio] * $target * 1e6}]]
    }
    if {$greatest_step ne {}} {
        lassign $greatest_step corner step
        if {$step > [dict get $design dac_max_step]} {
            lappend missed [format "the code step near target at %s is %.2f%% against at most %.2f%%" \
                $corner [expr {100 * $step}] [expr {100 * [dict get $design dac_max_step]}]]
        }
    }
    foreach {name key} {gm_cell.spice cell_devices tune_dac.spice dac_devices} {
        if {[dict exists $cells $name]} {
            set count [llength [regexp -all -inline -line {^X\S+} [dict get $cells $name]]]
            dict set report [file rootname $name]_devices $count
            if {$count > [dict get $design $key]} {
                lappend missed "[file rootname $name] has $count devices against at most [dict get $design $key]"
            }
        }
    }
    foreach text [dict values $cells] {
        foreach line [split $text \n] {
            if {![regexp {^X(\S+) .* w=([0-9.]+)u l=[0-9.]+u ng=([0-9]+)$} $line -> name width fingers]} {
                continue
            }
            set finger [expr {double($width) / $fingers}]
            if {$finger > [dict get $design max_finger] + 1e-9} {
                lappend missed "$name has fingers of $finger um against at most [dict get $design max_finger] um"
            }
            if {$finger < [dict get $design min_finger] - 1e-9} {
                lappend missed "$name has fingers of $finger um against at least [dict get $design min_finger] um"
            }
        }
    }
    list $report [lsort -unique $missed]
}

proc ::gmc::netlist::tables {folder corner lock} {
    variable sheets
    set entry [::gmc::lock::corner $lock $corner]
    set nmos [::gmc::gmid::load [file join $folder $corner nmos.txt]]
    set pmos [::gmc::gmid::load [file join $folder $corner pmos.txt]]
    foreach table [list $nmos $pmos] {
        if {[dict get $table corner] ne $corner} {
            error "[dict get $table path] holds corner [dict get $table corner], not $corner"
        }
    }
    set resistor typ
    if {[dict exists $entry res]} {
        set resistor [dict get $entry res]
    }
    if {![dict exists $sheets $resistor]} {
        error "corner $corner has resistors '$resistor', not one of [join [dict keys $sheets] {, }]"
    }
    list $nmos $pmos [dict get $entry vdd] [dict get $entry temp] [dict get $sheets $resistor]
}

# The sizes and the figure that set each, for the report.
proc ::gmc::netlist::size_report {sizes} {
    set report {}
    foreach kind {nmos pmos} {
        set size [dict get $sizes inverter_$kind]
        dict set report inverter_${kind}_w_um [dict get $size w]
        dict set report inverter_${kind}_l_um [dict get $size l]
    }
    dict set report inverter_gm_id_slow [dict get $sizes inverter_gm_id]
    dict set report headroom_left_mv [expr {1000 * [dict get $sizes headroom_left_v]}]
    dict set report line_w_um [dict get $sizes line_nmos w]
    dict set report line_l_um [dict get $sizes line_nmos l]
    dict set report line_gm_id_fast [dict get $sizes line_gm_id]
    dict set report line_area_um2 [dict get $sizes line_area]
    dict set report line_saturation_mv [expr {1000 * [dict get $sizes line_saturation_v]}]
    dict set report half_top_slow_ua [expr {1e6 * [dict get $sizes half_top_a]}]
    dict set report fine_bits [dict get $sizes fine_bits]
    dict set report fine_base [dict get $sizes fine_base]
    foreach range {0 1 2 3} count [dict get $sizes diode_fingers] {
        dict set report diode${range}_fingers $count
    }
    dict set report reference_kohm [expr {[dict get $sizes reference_resistance] / 1e3}]
    dict set report range_margin [dict get $sizes range_margin]
    dict set report reference_l_um [dict get $sizes reference_length]
    return $report
}

proc ::gmc::netlist::report_text {source report} {
    set text "# Written by gmc netlist from $source. Table estimates, not sign-off figures.\n"
    dict for {key value} $report {
        append text [format "%-24s %s\n" $key [format %.4g $value]]
    }
    return $text
}
