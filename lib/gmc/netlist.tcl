namespace eval ::gmc::netlist {
    # Key, kind and range of every entry of a cell specification.
    variable table {
        gm_s               number  {above 0}
        top_ratio          number  {above 1}
        bottom_ratio       number  {range 0 1}
        max_step           number  {range 0 0.2}
        inverter_nmos      size    {}
        inverter_pmos      size    {}
        load_ratio         number  {above 1}
        cross_ratio        number  {above 0}
        link_nmos          size    {}
        link_pmos          size    {}
        tail_bottom        number  {above 0}
        tail_bottom_steps  integer {range 1 1000}
        tail_fractions     numbers {3}
        tail_nmos_per_k    number  {above 0}
        tail_pmos_per_k    number  {above 0}
        tail_finger        number  {above 0}
        tail_stack         integers {4}
        logic_nmos         size    {}
        logic_pmos         size    {}
        nor_pmos           size    {}
        nand_nmos          size    {}
        switch_overdrive   number  {above 0}
        max_finger         number  {above 0}
        min_finger         number  {above 0}
    }
    variable code_ports "coarse1 coarse0 fine4 fine3 fine2 fine1 fine0"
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
            if {[llength $value] != $range} {
                error "$key: expected $range values, got [llength $value]"
            }
            foreach item $value {
                if {![string is $test -strict $item] || $item <= 0} {
                    error "$key: '$item' is not a positive [expr {$kind eq "numbers" ? "number" : "whole number"}]"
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

# The CM load has the output inverter's lengths at a fraction of its W/L, and the cross-coupled
# inverter a ratio of the diode-connected one, each rounded to 10 nm.
proc ::gmc::netlist::load_sizes {design} {
    set sizes {}
    foreach kind {nmos pmos} {
        set inverter [dict get $design inverter_$kind]
        set load [expr {round(100.0 * [dict get $inverter w] / [dict get $design load_ratio]) / 100.0}]
        set cross [expr {round(100.0 * $load * [dict get $design cross_ratio]) / 100.0}]
        dict set sizes load_$kind [list w $load l [dict get $inverter l] ng 1]
        dict set sizes cross_$kind [list w $cross l [dict get $inverter l] ng 1]
    }
    return $sizes
}

# A switch of length 0.13 whose W/L is the overdrive times the W/L it carries, in fingers no wider
# than the largest finger.
proc ::gmc::netlist::switch_spec {design ratio} {
    set w [expr {max(0.5, [dict get $design switch_overdrive] * $ratio * 0.13)}]
    set ng [expr {int(ceil($w / [dict get $design max_finger]))}]
    set finger [expr {round($w / $ng * 100) / 100.0}]
    list w [expr {$finger * $ng}] l 0.13 ng $ng
}

# Step of every bank in units of k.
proc ::gmc::netlist::bank_steps {design} {
    set step [expr {[dict get $design tail_bottom] / [dict get $design tail_bottom_steps]}]
    set steps [list $step]
    set top [expr {[dict get $design tail_bottom] + 31 * $step}]
    foreach fraction [dict get $design tail_fractions] {
        set step [expr {$fraction * $top / (1 - $fraction)}]
        lappend steps $step
        set top [expr {$top + 32 * $step}]
    }
    return $steps
}

# Tail conductance in units of k at every code, bank by bank as the thermometer adds them.
proc ::gmc::netlist::tail_conductances {design} {
    set steps [bank_steps $design]
    set values {}
    for {set code 0} {$code < 128} {incr code} {
        set coarse [expr {$code >> 5}]
        set fine [expr {$code & 31}]
        set total [dict get $design tail_bottom]
        for {set bank 0} {$bank <= $coarse} {incr bank} {
            set step [lindex $steps $bank]
            if {$bank > 0} {
                set total [expr {$total + $step}]
            }
            set total [expr {$total + $step * ($bank < $coarse ? 31 : $fine)}]
        }
        lappend values $total
    }
    return $values
}

# A segment of the given units between top and bottom: parallel fingers for a positive count, a series
# stack for a negative one.
proc ::gmc::netlist::segment {design name top bottom bias kind units length} {
    set finger [dict get $design tail_finger]
    if {$units > 0} {
        return [list [device $name $bottom $bias $top $kind [list w [expr {$finger * $units}] l $length ng $units]]]
    }
    set lines {}
    set count [expr {-$units}]
    set node $top
    for {set unit 1} {$unit <= $count} {incr unit} {
        set next [expr {$unit == $count ? $bottom : [string tolower "${name}k$unit"]}]
        lappend lines [device "${name}K$unit" $next $bias $node $kind [list w $finger l $length ng 1]]
        set node $next
    }
    return $lines
}

# Length of every bank, from its unit of conductance and the finger width.
proc ::gmc::netlist::bank_lengths {design kind} {
    set per_k [dict get $design tail_${kind}_per_k]
    lmap step [bank_steps $design] stack [dict get $design tail_stack] {
        set unit [expr {$stack * $step * $per_k}]
        expr {round([dict get $design tail_finger] / $unit * 100) / 100.0}
    }
}

# Tail segments of one half. Every segment hangs from the rail and reaches the tail node through one switch,
# so the nodes of a segment that is off sit at the rail instead of floating.
proc ::gmc::netlist::tail_lines {design half kind tail_node bias} {
    set per_k [dict get $design tail_${kind}_per_k]
    set rail [expr {$kind eq "pmos" ? "vdda" : "vssa"}]
    set active [expr {$kind eq "pmos" ? "_b" : ""}]
    set letter [expr {$kind eq "pmos" ? "P" : "N"}]
    set lines {}
    set bank 0
    foreach step [bank_steps $design] stack [dict get $design tail_stack] length [bank_lengths $design $kind] {
        set name "${letter}${half}${bank}"
        if {$bank == 0} {
            set lines [concat $lines [segment $design T$name $rail $tail_node $bias $kind \
                [expr {[dict get $design tail_bottom_steps] / $stack}] $length]]
        } else {
            set middle [string tolower "tail${name}"]
            set lines [concat $lines [segment $design T$name $rail $middle $bias $kind [expr {-$stack}] $length]]
            lappend lines [device S$name $tail_node above[expr {$bank - 1}]$active $middle $kind \
                [switch_spec $design [expr {$step * $per_k}]]]
        }
        for {set bit 0} {$bit < 5} {incr bit} {
            set weight [expr {1 << $bit}]
            set units [expr {$weight >= $stack ? $weight / $stack : -($stack / $weight)}]
            set middle [string tolower "tail${name}f${bit}"]
            set lines [concat $lines [segment $design T${name}F$bit $rail $middle $bias $kind $units $length]]
            lappend lines [device S${name}F$bit $tail_node enable${bank}${bit}$active $middle $kind \
                [switch_spec $design [expr {$weight * $step * $per_k}]]]
        }
        incr bank
    }
    return $lines
}

proc ::gmc::netlist::half_lines {design half in1 in2 out} {
    set nmos [dict get $design inverter_nmos]
    set pmos [dict get $design inverter_pmos]
    set lines [list \
        [device M1$half bias$half $in1 top$half pmos $pmos] \
        [device M2$half bias$half $in1 bottom$half nmos $nmos] \
        [device M3$half $out $in2 top$half pmos $pmos] \
        [device M4$half $out $in2 bottom$half nmos $nmos]]
    concat $lines [tail_lines $design $half pmos top$half bias$half] \
        [tail_lines $design $half nmos bottom$half bias$half]
}

proc ::gmc::netlist::code_lines {design} {
    set logic_nmos [dict get $design logic_nmos]
    set logic_pmos [dict get $design logic_pmos]
    set nor_pmos [dict get $design nor_pmos]
    set nand_nmos [dict get $design nand_nmos]
    set lines {}
    foreach bit {coarse0 coarse1 fine0 fine1 fine2 fine3 fine4} {
        lappend lines [device "I${bit}P" ${bit}_b $bit vdda pmos $logic_pmos]
        lappend lines [device "I${bit}N" ${bit}_b $bit vssa nmos $logic_nmos]
    }
    # above c is high when the coarse code is above c
    lappend lines [device G0PA nor0 coarse1 vdda pmos $nor_pmos]
    lappend lines [device G0PB above0_b coarse0 nor0 pmos $nor_pmos]
    lappend lines [device G0NA above0_b coarse1 vssa nmos $logic_nmos]
    lappend lines [device G0NB above0_b coarse0 vssa nmos $logic_nmos]
    lappend lines [device G0IP above0 above0_b vdda pmos $logic_pmos]
    lappend lines [device G0IN above0 above0_b vssa nmos $logic_nmos]
    lappend lines [device G1P above1 coarse1_b vdda pmos $logic_pmos]
    lappend lines [device G1N above1 coarse1_b vssa nmos $logic_nmos]
    lappend lines [device G1IP above1_b above1 vdda pmos $logic_pmos]
    lappend lines [device G1IN above1_b above1 vssa nmos $logic_nmos]
    lappend lines [device G2PA above2_b coarse1 vdda pmos $logic_pmos]
    lappend lines [device G2PB above2_b coarse0 vdda pmos $logic_pmos]
    lappend lines [device G2NA above2_b coarse1 nand2 nmos $nand_nmos]
    lappend lines [device G2NB nand2 coarse0 vssa nmos $nand_nmos]
    lappend lines [device G2IP above2 above2_b vdda pmos $logic_pmos]
    lappend lines [device G2IN above2 above2_b vssa nmos $logic_nmos]
    # enable c i is high when fine segment i of bank c is on: bank 0 for fine i or above 0, banks 1 and 2
    # for fine i and above c - 1, or above c, bank 3 for fine i and above 2
    for {set bit 0} {$bit < 5} {incr bit} {
        set fine fine$bit
        set out enable0${bit}
        lappend lines [device E0${bit}PA e0${bit}p $fine vdda pmos $nor_pmos]
        lappend lines [device E0${bit}PB ${out}_b above0 e0${bit}p pmos $nor_pmos]
        lappend lines [device E0${bit}NA ${out}_b $fine vssa nmos $logic_nmos]
        lappend lines [device E0${bit}NB ${out}_b above0 vssa nmos $logic_nmos]
        foreach bank {1 2} {
            set out enable${bank}${bit}
            set low above[expr {$bank - 1}]
            set node e${bank}${bit}
            lappend lines [device E${bank}${bit}PA ${node}p $fine vdda pmos $nor_pmos]
            lappend lines [device E${bank}${bit}PB ${node}p $low vdda pmos $nor_pmos]
            lappend lines [device E${bank}${bit}PC ${out}_b above$bank ${node}p pmos $nor_pmos]
            lappend lines [device E${bank}${bit}NA ${out}_b $fine ${node}n nmos $nand_nmos]
            lappend lines [device E${bank}${bit}NB ${node}n $low vssa nmos $nand_nmos]
            lappend lines [device E${bank}${bit}NC ${out}_b above$bank vssa nmos $logic_nmos]
        }
        set out enable3${bit}
        lappend lines [device E3${bit}PA ${out}_b $fine vdda pmos $logic_pmos]
        lappend lines [device E3${bit}PB ${out}_b above2 vdda pmos $logic_pmos]
        lappend lines [device E3${bit}NA ${out}_b $fine e3${bit}n nmos $nand_nmos]
        lappend lines [device E3${bit}NB e3${bit}n above2 vssa nmos $nand_nmos]
        foreach bank {0 1 2 3} {
            set out enable${bank}${bit}
            lappend lines [device E${bank}${bit}IP $out ${out}_b vdda pmos $logic_pmos]
            lappend lines [device E${bank}${bit}IN $out ${out}_b vssa nmos $logic_nmos]
        }
    }
    return $lines
}

# NETLISTS
proc ::gmc::netlist::cells {design source} {
    variable code_ports
    set header "* Written by gmc netlist from $source and its gm/ID tables. Do not edit."
    set loads [load_sizes $design]
    set lines [list $header ".subckt gm_cell inp inn outp outn $code_ports vdda vssa"]
    lappend lines "* half a drives outp, half b drives outn"
    set lines [concat $lines [half_lines $design a inp inn outp] [half_lines $design b inn inp outn]]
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
    lappend lines "* code complements and bank enables"
    set lines [concat $lines [code_lines $design]]
    lappend lines ".ends gm_cell"
    set cells [dict create gm_cell.spice "[join $lines \n]\n"]

    set lines [list $header ".subckt gm_cell_single inp inn out $code_ports vdda vssa"]
    set lines [concat $lines [half_lines $design a inp inn out]]
    lappend lines "* code complements and bank enables"
    set lines [concat $lines [code_lines $design]]
    lappend lines ".ends gm_cell_single"
    dict set cells gm_cell_single.spice "[join $lines \n]\n"
    return $cells
}

# TABLE ESTIMATE
# Each half is estimated as one self-biased inverter in its tails: input, output and bias node all
# sit at the voltage where the nmos and pmos carry the same current. The tails have their gates on
# that voltage and are read from the tables at the length nearest the banks', and they carry the
# current of both inverters and of the CM load.
proc ::gmc::netlist::estimate {design nmos pmos vdd conductance} {
    set nmos_inverter [dict get $design inverter_nmos]
    set pmos_inverter [dict get $design inverter_pmos]
    set share [expr {2.0 + 2.0 * (1.0 + [dict get $design cross_ratio]) / [dict get $design load_ratio]}]
    set lower 0.05
    set upper [expr {$vdd - 0.05}]
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {($lower + $upper) / 2}]
        set n [branch $design $nmos $nmos_inverter $middle $vdd $conductance $share nmos]
        set p [branch $design $pmos $pmos_inverter $middle $vdd $conductance $share pmos]
        if {[dict get $n current] > [dict get $p current]} {
            set upper $middle
        } else {
            set lower $middle
        }
    }
    set gm [expr {([dict get $n gm] + [dict get $p gm]) / 2.0}]
    dict create gm_s $gm middle_v $middle current_a [dict get $n current] \
        tail_drop_v [expr {[dict get $n drop] + [dict get $p drop]}]
}

# The table length nearest, in ratio, to the geometric mean of the kind's bank lengths.
proc ::gmc::netlist::tail_table_length {design table kind} {
    set lengths [bank_lengths $design $kind]
    set sum 0.0
    foreach length $lengths {
        set sum [expr {$sum + log($length)}]
    }
    set mean [expr {exp($sum / [llength $lengths])}]
    set chosen {}
    foreach length [dict get $table lengths] {
        if {$chosen eq {} || abs(log($length / $mean)) < abs(log($chosen / $mean))} {
            set chosen $length
        }
    }
    return $chosen
}

# Current of one inverter device at the middle voltage. The drop across the tail rises until the
# tail carries the current of the inverters and the load at that drop.
proc ::gmc::netlist::branch {design table inverter middle vdd conductance share kind} {
    set tail_length [tail_table_length $design $table $kind]
    set tail_width [expr {$conductance * [dict get $design tail_${kind}_per_k] * $tail_length}]
    set gate [expr {$kind eq "nmos" ? $middle : $vdd - $middle}]
    set width [dict get $inverter w]
    set length [dict get $inverter l]
    set low 0.02
    set high [expr {$gate - 0.02}]
    for {set i 0} {$i < 40} {incr i} {
        set drop [expr {($low + $high) / 2}]
        set bias [expr {$gate - $drop}]
        set point [::gmc::gmid::point $table $length $bias $bias]
        set current [expr {[dict get $point id_per_w] * $width}]
        set tail [expr {[dict get [::gmc::gmid::point $table $tail_length $gate $drop] id_per_w] * $tail_width}]
        if {$tail < $share * $current} {
            set low $drop
        } else {
            set high $drop
        }
    }
    dict create current $current drop $drop gm [expr {[dict get $point gm_id] * $current}]
}

# SIZING LIMITS
# Gm at the top code must reach the top ratio at every corner and Gm at the bottom code stay under
# the bottom ratio at every corner, so the least top and the greatest bottom are judged. The step
# is the greatest at the codes around the one nearest target at any corner. Every finger must lie
# within the finger limits. estimates holds, for each corner, a command that gives Gm at a code.
# Each limit missed is one line of the list returned.
proc ::gmc::netlist::limits {design estimates cells} {
    set target [dict get $design gm_s]
    set report {}
    set missed {}
    set least_top {}
    set greatest_bottom {}
    set greatest_step {}
    dict for {corner gm_of} $estimates {
        set top [{*}$gm_of 127]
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
        set high 127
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
            set next [expr {min(127, $code + 1)}]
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
        if {$step > [dict get $design max_step]} {
            lappend missed [format "the code step near target at %s is %.2f%% against at most %.2f%%" \
                $corner [expr {100 * $step}] [expr {100 * [dict get $design max_step]}]]
        }
    }
    foreach text [dict values $cells] {
        foreach line [split $text \n] {
            if {![regexp {^X(\S+) .* w=([0-9.]+)u l=[0-9.]+u ng=([0-9]+)$} $line -> name width fingers]} {
                continue
            }
            set finger [expr {$width / $fingers}]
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

# Gm at a code from the tables of one corner, kept so that no code is estimated twice.
proc ::gmc::netlist::estimator {design nmos pmos vdd} {
    variable estimates
    set key [list [dict get $nmos path] [dict get $pmos path] $vdd]
    set conductances [tail_conductances $design]
    list apply {{design nmos pmos vdd conductances key code} {
        if {![info exists ::gmc::netlist::estimates($key,$code)]} {
            set ::gmc::netlist::estimates($key,$code) \
                [dict get [::gmc::netlist::estimate $design $nmos $pmos $vdd [lindex $conductances $code]] gm_s]
        }
        set ::gmc::netlist::estimates($key,$code)
    }} $design $nmos $pmos $vdd $conductances $key
}

proc ::gmc::netlist::tables {folder corner lock} {
    set vdd [dict get [::gmc::lock::corner $lock $corner] vdd]
    set nmos [::gmc::gmid::load [file join $folder $corner nmos.txt]]
    set pmos [::gmc::gmid::load [file join $folder $corner pmos.txt]]
    foreach table [list $nmos $pmos] {
        if {[dict get $table corner] ne $corner} {
            error "[dict get $table path] holds corner [dict get $table corner], not $corner"
        }
    }
    list $nmos $pmos $vdd
}

proc ::gmc::netlist::report_text {source report} {
    set text "# Written by gmc netlist from $source. Table estimates, not sign-off figures.\n"
    dict for {key value} $report {
        append text [format "%-24s %s\n" $key [format %.4g $value]]
    }
    return $text
}
