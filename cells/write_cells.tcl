# Writes cells/gm_cell.spice and cells/gm_cell_single.spice from the hand sizing below.
# Usage: tclsh cells/write_cells.tcl ?folder?

# SIZES (um)
# Inverters of each half, CM load, tail links
set size(input_nmos)   {w 49.2 l 4.92 ng 12}
set size(input_pmos)   {w 80 l 2 ng 16}
set size(output_nmos)  {w 49.2 l 4.92 ng 12}
set size(output_pmos)  {w 80 l 2 ng 16}
# The CM load has the output inverter's lengths at a twentieth of its W/L, so that its share of Gm
# stays the same over the corners and temperature.
set size(load_nmos)    {w 2.46 l 4.92 ng 1}
set size(load_pmos)    {w 4 l 2 ng 1}
set size(cross_nmos)   {w 3 l 4.92 ng 1}
set size(cross_pmos)   {w 4.88 l 2 ng 1}
set size(link_nmos)    {w 20 l 0.13 ng 4}
set size(link_pmos)    {w 20 l 0.13 ng 4}

# Tail conductance in units of k, where k = 1 is an nmos of W/L 8 and a pmos of W/L 16.
# The banks add up as a thermometer. Bank 0 is the bottom segment and five binary fine segments of one
# step each. Bank c above it starts with a lead segment of one of its own steps, and once the coarse code
# passes c, every fine segment of bank c stays on. A bank boundary then adds one step of the new bank to
# the devices that were already on, so Gm rises across it at every corner whatever the banks' ratios.
# A bank's step is the given fraction of the conductance at its start.
set tail(bottom)   0.0094
set tail(bottom_steps) 40
set tail(fraction) {0.027 0.028 0.033}
set tail(nmos_per_k) 8.0
set tail(pmos_per_k) 16.0

# Every tail device is a finger 0.3 um wide, and every device of a bank has the bank's length, since the
# conductance per square near threshold moves by 10% to 30% with width and length. A fine segment below
# the bank's unit is a series stack of unit fingers, one above it a parallel set.
set tail(finger) 0.3
set tail(stack)  {8 4 4 2}

# Logic and switches
set size(logic_nmos) {w 0.5 l 0.13 ng 1}
set size(logic_pmos) {w 1 l 0.13 ng 1}
set size(nor_pmos)   {w 2 l 0.13 ng 1}
set size(nand_nmos)  {w 1 l 0.13 ng 1}
set switch(overdrive) 10.0
set switch(max_finger) 5.0

# HELPERS
proc um {x} {
    set text [format %.3f $x]
    regsub {0+$} $text {} text
    regsub {\.$} $text {} text
    return ${text}u
}

proc device {name d g s kind spec} {
    array set p $spec
    set bulk [expr {$kind eq "pmos" ? "vdda" : "vssa"}]
    return [format "X%s %s %s %s %s sg13_lv_%s w=%s l=%s ng=%d" $name $d $g $s $bulk $kind [um $p(w)] [um $p(l)] $p(ng)]
}

# A switch of length 0.13 whose W/L is overdrive times the W/L it carries, in fingers of at most 5 um.
proc switch_spec {ratio} {
    global switch
    set w [expr {max(0.5, $switch(overdrive) * $ratio * 0.13)}]
    set ng [expr {int(ceil($w / $switch(max_finger)))}]
    set finger [expr {round($w / $ng * 100) / 100.0}]
    return [list w [expr {$finger * $ng}] l 0.13 ng $ng]
}

# A segment of the given units between top and bottom: parallel fingers for a positive count, a series
# stack for a negative one.
proc segment {name top bottom bias kind units length} {
    global tail
    if {$units > 0} {
        return [list [device $name $bottom $bias $top $kind [list w [expr {$tail(finger) * $units}] l $length ng $units]]]
    }
    set lines {}
    set count [expr {-$units}]
    set node $top
    for {set unit 1} {$unit <= $count} {incr unit} {
        set next [expr {$unit == $count ? $bottom : [string tolower "${name}k$unit"]}]
        lappend lines [device "${name}K$unit" $next $bias $node $kind [list w $tail(finger) l $length ng 1]]
        set node $next
    }
    return $lines
}

# Step of every bank in units of k.
proc bank_steps {} {
    global tail
    set step [expr {$tail(bottom) / $tail(bottom_steps)}]
    set steps [list $step]
    set top [expr {$tail(bottom) + 31 * $step}]
    foreach fraction $tail(fraction) {
        set step [expr {$fraction * $top / (1 - $fraction)}]
        lappend steps $step
        set top [expr {$top + 32 * $step}]
    }
    return $steps
}

# Tail segments of one half. Every segment hangs from the rail and reaches the tail node through one switch,
# so the nodes of a segment that is off sit at the rail instead of floating.
proc tail_lines {half kind tail_node bias} {
    global tail
    set per_k [expr {$kind eq "pmos" ? $tail(pmos_per_k) : $tail(nmos_per_k)}]
    set rail [expr {$kind eq "pmos" ? "vdda" : "vssa"}]
    set active [expr {$kind eq "pmos" ? "_b" : ""}]
    set letter [expr {$kind eq "pmos" ? "P" : "N"}]
    set lines {}
    set bank 0
    foreach step [bank_steps] stack $tail(stack) {
        set unit [expr {$stack * $step * $per_k}]
        set length [expr {round($tail(finger) / $unit * 100) / 100.0}]
        set name "${letter}${half}${bank}"
        if {$bank == 0} {
            set lines [concat $lines [segment T$name $rail $tail_node $bias $kind \
                [expr {$tail(bottom_steps) / $stack}] $length]]
        } else {
            set middle [string tolower "tail${name}"]
            set lines [concat $lines [segment T$name $rail $middle $bias $kind [expr {-$stack}] $length]]
            lappend lines [device S$name $tail_node above[expr {$bank - 1}]$active $middle $kind \
                [switch_spec [expr {$step * $per_k}]]]
        }
        for {set bit 0} {$bit < 5} {incr bit} {
            set weight [expr {1 << $bit}]
            set units [expr {$weight >= $stack ? $weight / $stack : -($stack / $weight)}]
            set middle [string tolower "tail${name}f${bit}"]
            set lines [concat $lines [segment T${name}F$bit $rail $middle $bias $kind $units $length]]
            lappend lines [device S${name}F$bit $tail_node enable${bank}${bit}$active $middle $kind \
                [switch_spec [expr {$weight * $step * $per_k}]]]
        }
        incr bank
    }
    return $lines
}

proc half_lines {half in1 in2 out} {
    global size
    set lines [list \
        [device M1$half bias$half $in1 top$half pmos $size(input_pmos)] \
        [device M2$half bias$half $in1 bottom$half nmos $size(input_nmos)] \
        [device M3$half $out $in2 top$half pmos $size(output_pmos)] \
        [device M4$half $out $in2 bottom$half nmos $size(output_nmos)]]
    return [concat $lines [tail_lines $half pmos top$half bias$half] [tail_lines $half nmos bottom$half bias$half]]
}

proc code_lines {} {
    global size
    set lines {}
    foreach bit {coarse0 coarse1 fine0 fine1 fine2 fine3 fine4} {
        lappend lines [device "I${bit}P" ${bit}_b $bit vdda pmos $size(logic_pmos)]
        lappend lines [device "I${bit}N" ${bit}_b $bit vssa nmos $size(logic_nmos)]
    }
    # above c is high when the coarse code is above c
    lappend lines [device G0PA nor0 coarse1 vdda pmos $size(nor_pmos)]
    lappend lines [device G0PB above0_b coarse0 nor0 pmos $size(nor_pmos)]
    lappend lines [device G0NA above0_b coarse1 vssa nmos $size(logic_nmos)]
    lappend lines [device G0NB above0_b coarse0 vssa nmos $size(logic_nmos)]
    lappend lines [device G0IP above0 above0_b vdda pmos $size(logic_pmos)]
    lappend lines [device G0IN above0 above0_b vssa nmos $size(logic_nmos)]
    lappend lines [device G1P above1 coarse1_b vdda pmos $size(logic_pmos)]
    lappend lines [device G1N above1 coarse1_b vssa nmos $size(logic_nmos)]
    lappend lines [device G1IP above1_b above1 vdda pmos $size(logic_pmos)]
    lappend lines [device G1IN above1_b above1 vssa nmos $size(logic_nmos)]
    lappend lines [device G2PA above2_b coarse1 vdda pmos $size(logic_pmos)]
    lappend lines [device G2PB above2_b coarse0 vdda pmos $size(logic_pmos)]
    lappend lines [device G2NA above2_b coarse1 nand2 nmos $size(nand_nmos)]
    lappend lines [device G2NB nand2 coarse0 vssa nmos $size(nand_nmos)]
    lappend lines [device G2IP above2 above2_b vdda pmos $size(logic_pmos)]
    lappend lines [device G2IN above2 above2_b vssa nmos $size(logic_nmos)]
    # enable c i is high when fine segment i of bank c is on: bank 0 for fine i or above 0, banks 1 and 2
    # for fine i and above c - 1, or above c, bank 3 for fine i and above 2
    for {set bit 0} {$bit < 5} {incr bit} {
        set fine fine$bit
        set out enable0${bit}
        lappend lines [device E0${bit}PA e0${bit}p $fine vdda pmos $size(nor_pmos)]
        lappend lines [device E0${bit}PB ${out}_b above0 e0${bit}p pmos $size(nor_pmos)]
        lappend lines [device E0${bit}NA ${out}_b $fine vssa nmos $size(logic_nmos)]
        lappend lines [device E0${bit}NB ${out}_b above0 vssa nmos $size(logic_nmos)]
        foreach bank {1 2} {
            set out enable${bank}${bit}
            set low above[expr {$bank - 1}]
            set node e${bank}${bit}
            lappend lines [device E${bank}${bit}PA ${node}p $fine vdda pmos $size(nor_pmos)]
            lappend lines [device E${bank}${bit}PB ${node}p $low vdda pmos $size(nor_pmos)]
            lappend lines [device E${bank}${bit}PC ${out}_b above$bank ${node}p pmos $size(nor_pmos)]
            lappend lines [device E${bank}${bit}NA ${out}_b $fine ${node}n nmos $size(nand_nmos)]
            lappend lines [device E${bank}${bit}NB ${node}n $low vssa nmos $size(nand_nmos)]
            lappend lines [device E${bank}${bit}NC ${out}_b above$bank vssa nmos $size(logic_nmos)]
        }
        set out enable3${bit}
        lappend lines [device E3${bit}PA ${out}_b $fine vdda pmos $size(logic_pmos)]
        lappend lines [device E3${bit}PB ${out}_b above2 vdda pmos $size(logic_pmos)]
        lappend lines [device E3${bit}NA ${out}_b $fine e3${bit}n nmos $size(nand_nmos)]
        lappend lines [device E3${bit}NB e3${bit}n above2 vssa nmos $size(nand_nmos)]
        foreach bank {0 1 2 3} {
            set out enable${bank}${bit}
            lappend lines [device E${bank}${bit}IP $out ${out}_b vdda pmos $size(logic_pmos)]
            lappend lines [device E${bank}${bit}IN $out ${out}_b vssa nmos $size(logic_nmos)]
        }
    }
    return $lines
}

set code_ports "coarse1 coarse0 fine4 fine3 fine2 fine1 fine0"
set header "* Generated by cells/write_cells.tcl from its hand sizing; edit the sizes there."

# GM_CELL
set lines [list $header ".subckt gm_cell inp inn outp outn $code_ports vdda vssa"]
lappend lines "* half a drives outp, half b drives outn"
set lines [concat $lines [half_lines a inp inn outp] [half_lines b inn inp outn]]
lappend lines "* tail links"
lappend lines [device MC1 topa vssa topb pmos $size(link_pmos)]
lappend lines [device MC2 bottoma vdda bottomb nmos $size(link_nmos)]
lappend lines "* common-mode load fed from the tail nodes"
foreach {half out other} {a outp outn b outn outp} {
    lappend lines [device LD${half}P $out $out top$half pmos $size(load_pmos)]
    lappend lines [device LD${half}N $out $out bottom$half nmos $size(load_nmos)]
    lappend lines [device LX${half}P $out $other top$half pmos $size(cross_pmos)]
    lappend lines [device LX${half}N $out $other bottom$half nmos $size(cross_nmos)]
}
lappend lines "* code complements and bank enables"
set lines [concat $lines [code_lines]]
lappend lines ".ends gm_cell"
set cell(gm_cell) [join $lines \n]

# GM_CELL_SINGLE
set lines [list $header ".subckt gm_cell_single inp inn out $code_ports vdda vssa"]
set lines [concat $lines [half_lines a inp inn out]]
lappend lines "* code complements and bank enables"
set lines [concat $lines [code_lines]]
lappend lines ".ends gm_cell_single"
set cell(gm_cell_single) [join $lines \n]

set folder [expr {$argc > 0 ? [lindex $argv 0] : [file dirname [info script]]}]
foreach name {gm_cell gm_cell_single} {
    set channel [open [file join $folder $name.spice] w]
    puts $channel $cell($name)
    close $channel
}
