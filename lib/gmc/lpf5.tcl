namespace eval ::gmc::lpf5 {
    # Largest MIM device, and the kit's area and edge capacitance of cap_cmim at typ.
    variable largest_mim 8e-12
    variable mim_area 1.5e-15
    variable mim_edge 40e-18
}

# CHARACTERISATION
# gm_cell at the code nearest its target, from one run at a corner: Gm and the output admittance
# from the code search's S-parameter analysis, the input capacitance from one more AC point.
proc ::gmc::lpf5::characterisation_deck {cell corner target_us} {
    set text "* gm_cell characterisation at [dict get $corner name], written by gmc characterise\n"
    append text ".lib cornerMOSlv.lib mos_[dict get $corner process]\n"
    append text ".temp [dict get $corner temp]\n"
    append text ".include [file normalize $cell]\n"
    append text ".param vdd=[dict get $corner vdd]\n"
    append text ".nodeset v(common)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}\n"
    append text ".option reltol=1e-4 noopiter gminfactor=2.5\n"
    append text "vdd vdda 0 dc {vdd} ac 0 portnum 3 z0 0.01\n"
    append text "vcode code 0 0\n"
    append text "[::gmc::benches::code_sources {{vdd}}]\n"
    append text "vdiff diff 0 dc 0 ac 1 portnum 1 z0 0.01\n"
    append text "ecommonp common half outp 0 0.5\necommonn half 0 outn 0 0.5\n"
    append text "einp inp common diff 0 0.5\neinn inn common diff 0 -0.5\n"
    append text "xdut inp inn outp outn $::gmc::netlist::code_ports vdda 0 gm_cell\n"
    append text "vshort outp outn 0 portnum 2 z0 0.01\n"
    append text ".control\nlet target = $target_us\nlet search_ports = 1\n.endc\n"
    append text ".include [file normalize [file join $::gmc::library .. .. benches code_search.inc]]\n"
    append text ".control\n"
    append text "let output_capacitance = 0\n"
    # The S-parameter plot is gone after the search, so the short's admittance is read again.
    append text "sp lin 1 1meg 1meg\n"
    append text "let output_capacitance = 2 * imag(Y_2_2) / (2 * pi * 1e6)\n"
    append text "set output_text = \"\$&output_capacitance\"\n"
    append text "ac lin 1 1meg 1meg\n"
    append text "let input_capacitance = abs(imag(i(einp))) / (2 * pi * 1e6 * 0.5)\n"
    append text "echo \"code = \$&target_code\"\n"
    append text "echo \"gm_us = \$&target_gm\"\n"
    append text "echo \"output_conductance = \$&target_output\"\n"
    append text "echo \"output_capacitance = \$output_text\"\n"
    append text "echo \"input_capacitance = \$&input_capacitance\"\n"
    append text ".endc\n.end\n"
}

# Runs the deck and keeps its figures as FOLDER/CORNER.txt.
proc ::gmc::lpf5::characterise {cell design lock corner_name folder} {
    set corner [::gmc::lock::corner $lock $corner_name]
    ::gmc::lock::kit $lock [dict get $lock kit]
    set deck [file join $folder $corner_name.sp]
    file mkdir $folder
    set stream [open $deck w]
    puts -nonewline $stream [characterisation_deck $cell $corner [expr {[dict get $design gm_s] * 1e6}]]
    close $stream
    set run [::gmc::deck::simulate $deck [file join $folder runs $corner_name]]
    set figures [read_figures [file join $run run.log]]
    set text "# Written by gmc characterise from $cell at corner $corner_name. Do not edit.\n"
    dict for {name value} $figures {
        if {$name eq "gm_s"} {
            set name gm_us
            set value [format %.6g [expr {$value * 1e6}]]
        }
        append text "$name = $value\n"
    }
    set path [file join $folder $corner_name.txt]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# Figures of a characterisation run, from its log. A figure missing, repeated or not a number is an error.
proc ::gmc::lpf5::read_figures {path} {
    if {![file isfile $path]} {
        error "no characterisation at $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(code|gm_us|output_conductance|output_capacitance|input_capacitance) = (\S+)\s*$} \
                $line -> name value]} {
            if {[dict exists $figures $name]} {
                error "$path: $name given twice"
            }
            if {![string is double -strict $value]} {
                error "$path: $name is '$value', not a number"
            }
            dict set figures $name $value
        }
    }
    foreach name {code gm_us output_conductance output_capacitance input_capacitance} {
        if {![dict exists $figures $name]} {
            error "$path: no $name"
        }
    }
    dict set figures gm_s [expr {[dict get $figures gm_us] * 1e-6}]
    dict unset figures gm_us
    foreach name {gm_s output_conductance output_capacitance input_capacitance} {
        if {[dict get $figures $name] <= 0} {
            error "$path: $name is [dict get $figures $name], not positive"
        }
    }
    return $figures
}

# What the filter specification takes from the cell. A node has two cell outputs, except node 1 with
# three, and the loss of one output per side is twice its differential conductance over Gm. The pin
# capacitances are rounded to 1 fF and the loss to 0.01% of Gm, so that a rerun gives the same netlist.
proc ::gmc::lpf5::cell_terms {figures} {
    set loss [expr {2.0 * [dict get $figures output_conductance] / [dict get $figures gm_s]}]
    dict create node_loss [format %.4f $loss] \
        input_capacitance_f [format %.3e [expr {round([dict get $figures input_capacitance] * 1e15) * 1e-15}]] \
        output_capacitance_f [format %.3e [expr {round([dict get $figures output_capacitance] * 1e15) * 1e-15}]]
}

# MIM
# Square cap_cmim devices of at most the largest value, each a share of the pair's side, with the
# side length on a 10 nm grid.
proc ::gmc::lpf5::mim_devices {capacitance} {
    variable largest_mim
    variable mim_area
    variable mim_edge
    set count [expr {int(ceil($capacitance / $largest_mim - 1e-9))}]
    set share [expr {$capacitance / $count}]
    # area w^2 + edge 4 w = share, in um
    set a [expr {$mim_area}]
    set b [expr {4.0 * $mim_edge}]
    set side [expr {(-$b + sqrt($b * $b + 4.0 * $a * $share)) / (2.0 * $a)}]
    set side [expr {round($side * 100.0) / 100.0}]
    if {$side < 7.0} {
        error "a MIM device of [format %.3g $share] F would be [format %.2f $side] um wide, under 7 um"
    }
    list $count $side [expr {$count * ($a * $side * $side + $b * $side)}]
}

# NETLIST
# gm_cell is non-inverting: half a takes inn on its output inverter and drives outp. The tool's
# model cell inverts, so a cell of sign - gets its inputs crossed and a cell of sign + is wired straight.
proc ::gmc::lpf5::netlist {spec source cell_design elements} {
    set code_ports $::gmc::netlist::code_ports
    set header "* Written by gmc netlist from $source and the gm_cell characterisation at tt. Do not edit."
    set lines [list $header ".subckt lpf5 inp inn outp outn $code_ports vcm vdda vssa"]
    set last [lindex [::gmc::gyrator::nodes $elements] end]
    lappend lines "* transconductors"
    foreach cell [::gmc::gyrator::cells $elements] {
        lassign $cell name from to sign
        set inputs [expr {$from eq "in" ? {inp inn} : [list [side $from p $last] [side $from n $last]]}]
        if {$sign eq "-"} {
            set inputs [lreverse $inputs]
        }
        lappend lines "x$name $inputs [side $to p $last] [side $to n $last] $code_ports vdda vssa gm_cell"
    }
    lappend lines "* grounded pairs, per side to vssa"
    foreach row [::gmc::gyrator::table $spec $elements] {
        set node [dict get $row node]
        lassign [mim_devices [dict get $row mim]] count width
        foreach half {p n} {
            for {set i 1} {$i <= $count} {incr i} {
                lappend lines [format "xc%s%s%d %s vssa cap_cmim w=%su l=%su" $node $half $i \
                    [side $node $half $last] $width $width]
            }
        }
    }
    lappend lines "* floating pairs"
    set unit [::gmc::gyrator::unit $spec]
    foreach bridge [::gmc::gyrator::bridges $elements] {
        lassign $bridge name left right value
        lassign [mim_devices [expr {2.0 * $value * $unit}]] count width
        set name [string tolower $name]
        foreach half {p n} {
            for {set i 1} {$i <= $count} {incr i} {
                lappend lines [format "x%s%s%d %s %s cap_cmim w=%su l=%su" $name $half $i \
                    [side $left $half $last] [side $right $half $last] $width $width]
            }
        }
    }
    lappend lines "* common-mode reference, a diode-connected CM-load inverter"
    set loads [::gmc::netlist::load_sizes $cell_design]
    lappend lines [::gmc::netlist::device VCMP vcm vcm vdda pmos [dict get $loads load_pmos]]
    lappend lines [::gmc::netlist::device VCMN vcm vcm vssa nmos [dict get $loads load_nmos]]
    lappend lines ".ends lpf5"
    return "[join $lines \n]\n"
}

# Net of one side of a ladder node; the last node is the output pair.
proc ::gmc::lpf5::side {node half last} {
    if {$node eq $last} {
        return out$half
    }
    return $node$half
}

# WRITING
# A filter specification has an order, a cell specification has none.
proc ::gmc::lpf5::is_filter {path} {
    if {![file isfile $path]} {
        return 0
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    regexp -line {^\s*order\s} $text
}

proc ::gmc::lpf5::write {source cell_source characterisation} {
    set spec [::gmc::spec::read $source]
    set terms [cell_terms [read_figures $characterisation]]
    set spec [dict merge $spec $terms]
    set result [::gmc::synthesis $spec]
    netlist $spec $source [::gmc::netlist::read $cell_source] [dict get $result design elements]
}
