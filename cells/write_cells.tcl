# Writes cells/gm_cell.spice and cells/gm_cell_single.spice from the hand sizing below.
# Usage: tclsh cells/write_cells.tcl ?folder?

# SIZES (um)
# Inverters of each half, CM load, tail links
set size(input_nmos)   {w 20 l 2 ng 4}
set size(input_pmos)   {w 40 l 1 ng 8}
set size(output_nmos)  {w 20 l 2 ng 4}
set size(output_pmos)  {w 40 l 1 ng 8}
set size(load_nmos)    {w 2 l 8 ng 1}
set size(load_pmos)    {w 4 l 4 ng 1}
set size(cross_nmos)   {w 2.84 l 8 ng 1}
set size(cross_pmos)   {w 5.68 l 4 ng 1}
set size(link_nmos)    {w 20 l 0.13 ng 4}
set size(link_pmos)    {w 20 l 0.13 ng 4}

# Tail conductance in units of k, where k = 1 is an nmos of W/L 8 and a pmos of W/L 16.
# Bank c adds step(c) * 2^i of its start for fine bit i. Bank c + 1 starts two fine steps above the
# top of bank c, which leaves one step for width and length effects between the banks.
# Every segment of a bank has the same length and is built from fingers of one width, because the
# conductance per square of these devices near threshold moves by 10% to 30% with width.
set tail(bottom) 0.0118
set tail(step)   {0.027 0.027 0.027 0.027}
set tail(nmos_per_k) 8.0
set tail(pmos_per_k) 16.0
set tail(finger) 0.3

# Logic and switches
set size(logic_nmos) {w 0.5 l 0.13 ng 1}
set size(logic_pmos) {w 1 l 0.13 ng 1}
set size(nor_pmos)   {w 2 l 0.13 ng 1}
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

# Units of a segment are merged into one gate, split only where a finger would pass 5 um.
proc segment_spec {w length} {
    global switch
    set ng [expr {int(ceil($w / $switch(max_finger) - 1e-9))}]
    return [list w $w l $length ng $ng]
}

# Tail segments of one half. Every segment sits in series with a switch: the bank's select switch on
# the supply side, and for fine segments also the bit's switch on the tail node side.
proc tail_lines {half kind tail_node bias} {
    global tail
    set per_k [expr {$kind eq "pmos" ? $tail(pmos_per_k) : $tail(nmos_per_k)}]
    set rail [expr {$kind eq "pmos" ? "vdda" : "vssa"}]
    set letter [expr {$kind eq "pmos" ? "P" : "N"}]
    set lines {}
    set start $tail(bottom)
    for {set bank 0} {$bank < 4} {incr bank} {
        set step [lindex $tail(step) $bank]
        set unit [expr {$step * $start * $per_k}]
        set finger $tail(finger)
        set length [expr {round($finger / $unit * 100) / 100.0}]
        set unit [expr {$finger / $length}]
        set supply [string tolower "tail${letter}${half}${bank}"]
        set select [expr {$kind eq "pmos" ? "select${bank}_b" : "select${bank}"}]
        set base [expr {round(1.0 / $step)}]
        set total [expr {($base + 31) * $unit}]
        lappend lines [device "S${letter}${half}${bank}" $supply $select $rail $kind [switch_spec $total]]
        lappend lines [device "T${letter}${half}${bank}" $tail_node $bias $supply $kind \
            [segment_spec [expr {$finger * $base}] $length]]
        for {set bit 0} {$bit < 5} {incr bit} {
            set fingers [expr {1 << $bit}]
            set middle [string tolower "tail${letter}${half}${bank}f${bit}"]
            set gate [expr {$kind eq "pmos" ? "fine${bit}_b" : "fine${bit}"}]
            lappend lines [device "T${letter}${half}${bank}F${bit}" $middle $bias $supply $kind \
                [segment_spec [expr {$finger * $fingers}] $length]]
            lappend lines [device "S${letter}${half}${bank}F${bit}" $tail_node $gate $middle $kind \
                [switch_spec [expr {$fingers * $unit}]]]
        }
        set start [expr {$start * (1 + 33 * $step)}]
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
    # select c is high when the coarse code equals c
    set pairs {0 {coarse1 coarse0} 1 {coarse1 coarse0_b} 2 {coarse1_b coarse0} 3 {coarse1_b coarse0_b}}
    foreach {bank inputs} $pairs {
        lassign $inputs a b
        lappend lines [device "D${bank}PA" nor${bank} $a vdda pmos $size(nor_pmos)]
        lappend lines [device "D${bank}PB" select${bank} $b nor${bank} pmos $size(nor_pmos)]
        lappend lines [device "D${bank}NA" select${bank} $a vssa nmos $size(logic_nmos)]
        lappend lines [device "D${bank}NB" select${bank} $b vssa nmos $size(logic_nmos)]
        lappend lines [device "D${bank}IP" select${bank}_b select${bank} vdda pmos $size(logic_pmos)]
        lappend lines [device "D${bank}IN" select${bank}_b select${bank} vssa nmos $size(logic_nmos)]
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
lappend lines "* code complements and bank select"
set lines [concat $lines [code_lines]]
lappend lines ".ends gm_cell"
set cell(gm_cell) [join $lines \n]

# GM_CELL_SINGLE
set lines [list $header ".subckt gm_cell_single inp inn out $code_ports vdda vssa"]
set lines [concat $lines [half_lines a inp inn out]]
lappend lines "* code complements and bank select"
set lines [concat $lines [code_lines]]
lappend lines ".ends gm_cell_single"
set cell(gm_cell_single) [join $lines \n]

set folder [expr {$argc > 0 ? [lindex $argv 0] : [file dirname [info script]]}]
foreach name {gm_cell gm_cell_single} {
    set channel [open [file join $folder $name.spice] w]
    puts $channel $cell($name)
    close $channel
}
