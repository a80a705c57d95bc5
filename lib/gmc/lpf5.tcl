namespace eval ::gmc::lpf5 {
    # Largest MIM device, and the kit's area and edge capacitance of cap_cmim at typ.
    variable largest_mim 8e-12
    variable mim_area 1.5e-15
    variable mim_edge 40e-18
}

# CHARACTERISATION
# gm_cell at the code nearest its target, from one run at a corner: Gm and the output admittance
# from the code search's S-parameter analysis, Gm from 1 kHz to 20 MHz from one more, the input
# capacitance from one AC point, and the admittance of every pin from 5 kHz to 20 MHz. The cells
# take their line from tune_dac, which lies beside gm_cell.
# The line carries two cells here against twelve in the macro. Ten more cells on it moved no figure
# and no point of the admittance by more than 0.01%, so the deck leaves them out.
proc ::gmc::lpf5::characterisation_deck {cell corner target_us} {
    set text "* gm_cell characterisation at [dict get $corner name], written by gmc characterise\n"
    append text ".lib cornerMOSlv.lib mos_[dict get $corner process]\n"
    foreach {library prefix} {cornerRES.lib res cornerCAP.lib cap} {
        set variant [expr {[dict exists $corner $prefix] ? [dict get $corner $prefix] : "typ"}]
        append text ".lib $library ${prefix}_$variant\n"
    }
    append text ".temp [dict get $corner temp]\n"
    append text ".include [file normalize $cell]\n"
    append text ".include [file normalize [file join [file dirname $cell] tune_dac.spice]]\n"
    append text ".param vdd=[dict get $corner vdd]\n"
    # Plain Newton from zero fails, and gmin stepping converges at every corner with its default steps.
    append text ".option reltol=1e-4 noopiter\n"
    append text "vdd vdda 0 dc {vdd} ac 0 portnum 3 z0 0.01\n"
    append text "vcode code 0 0\n"
    append text "[::gmc::benches::code_sources {{vdd}}]\n"
    append text "xdac $::gmc::netlist::code_ports vtune_n vdda 0 tune_dac\n"
    append text "vdiff diff 0 dc 0 ac 1 portnum 1 z0 0.01\n"
    append text "ecommonp common half outp 0 0.5\necommonn half 0 outn 0 0.5\n"
    append text "einp inp common diff 0 0.5\neinn inn common diff 0 -0.5\n"
    append text "xdut inp inn outp outn vtune_n vdda 0 gm_cell\n"
    append text "vshort outp outn 0 portnum 2 z0 0.01\n"
    # A second cell, each pin behind a source of its own and the outputs held by 1 F, for its admittance.
    append text "xpins pin1 pin2 pin3 pin4 vtune_n vdda 0 gm_cell\n"
    append text "vpin1 pin1 pincommon 0\nvpin2 pin2 pincommon 0\nvpin3 pin3 hold3 0\nvpin4 pin4 hold4 0\n"
    append text "chold3 hold3 0 1\nchold4 hold4 0 1\n"
    append text "epincommonp pincommon pinhalf hold3 0 0.5\nepincommonn pinhalf 0 hold4 0 0.5\n"
    append text ".control\nlet target = $target_us\nlet search_ports = 1\n.endc\n"
    append text ".include [file normalize [file join $::gmc::library .. .. benches code_search.inc]]\n"
    append text ".control\n"
    append text "let output_capacitance = 0\n"
    # The S-parameter plot is gone after the search, so the short's admittance is read again.
    append text "sp lin 1 1meg 1meg\n"
    append text "let output_capacitance = 2 * imag(Y_2_2) / (2 * pi * 1e6)\n"
    append text "set output_text = \"\$&output_capacitance\"\n"
    append text "sp dec 10 1k 20meg\n"
    append text "let gm_real = real(Y_2_1)\nlet gm_imaginary = imag(Y_2_1)\n"
    append text "set wr_singlescale\nwrdata frequency.txt gm_real gm_imaginary\n"
    append text "ac lin 1 1meg 1meg\n"
    append text "let input_capacitance = abs(imag(i(einp))) / (2 * pi * 1e6 * 0.5)\n"
    append text "alter vdiff ac = 0\n"
    for {set pin 1} {$pin <= 4} {incr pin} {
        for {set other 1} {$other <= 4} {incr other} {
            append text "alter vpin$other ac = [expr {$other == $pin}]\n"
        }
        append text "ac dec 200 5k 20meg\n"
        append text "let y1 = -i(vpin1)\nlet y2 = -i(vpin2)\nlet y3 = -i(vpin3)\nlet y4 = -i(vpin4)\n"
        append text "wrdata admittance$pin.txt y1 y2 y3 y4\ndestroy\n"
    }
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
    set figures [read_figures [file join $run run.log] 0]
    set text "# Written by gmc characterise from $cell at corner $corner_name. Do not edit.\n"
    dict for {name value} $figures {
        if {$name eq "gm_s"} {
            set name gm_us
            set value [format %.6g [expr {$value * 1e6}]]
        }
        append text "$name = $value\n"
    }
    append text "# Gm against frequency: hertz, uS and degrees of lag\n"
    foreach point [frequency_response [file join $run frequency.txt]] {
        append text [format "gm_response %.6g %.6g %.4f\n" {*}$point]
    }
    append text "# Differential two-port: hertz, then real and imaginary parts of in-in, in-out, out-in, out-out\n"
    foreach point [::gmc::measured::read_admittance $run] {
        append text "cell_admittance [::gmc::measured::line $point]\n"
    }
    set path [file join $folder $corner_name.txt]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# Figures of a characterisation run, from its log. A figure missing, repeated or not a number is an error.
# A characterisation also holds Gm against frequency and the cell's admittance, which a run's log does not.
proc ::gmc::lpf5::read_figures {path {response 1}} {
    if {![file isfile $path]} {
        error "no characterisation at $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set figures {}
    set points {}
    set admittance {}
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
        } elseif {$response && [string match gm_response* $line]} {
            if {[llength $line] != 4 || ![::gmc::measured::numbers [lrange $line 1 3]]} {
                error "$path: unparsed line '$line'"
            }
            if {[llength $points] && [lindex $line 1] <= [lindex $points end 0]} {
                error "$path: the frequency [lindex $line 1] does not rise"
            }
            if {[lindex $line 2] <= 0} {
                error "$path: Gm of [lindex $line 2] uS at [lindex $line 1] Hz is not positive"
            }
            lappend points [lrange $line 1 3]
        } elseif {$response && [string match cell_admittance* $line]} {
            if {[llength $line] != 10 || ![::gmc::measured::numbers [lrange $line 1 end]]} {
                error "$path: unparsed line '$line'"
            }
            if {[llength $admittance] && [lindex $line 1] <= [lindex $admittance end 0]} {
                error "$path: the frequency [lindex $line 1] does not rise"
            }
            lappend admittance [::gmc::measured::point [lrange $line 1 end]]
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
    if {$response} {
        if {[llength $points] < 2} {
            error "$path: no Gm against frequency"
        }
        dict set figures gm_response $points
        if {[llength $admittance] < 2} {
            error "$path: no cell admittance"
        }
        dict set figures admittance $admittance
    }
    return $figures
}

# Gm as frequency, uS and degrees of lag from the real and imaginary parts of Y_2_1, each taken
# with the sign it has at the lowest frequency.
proc ::gmc::lpf5::frequency_response {path} {
    set text [::gmc::deck::read_result [file dirname $path] [file tail $path]]
    set points {}
    set sign 0
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]]} {
            error "$path: unparsed line '$line'"
        }
        lassign $line frequency real imaginary
        if {$sign == 0} {
            set sign [expr {$real < 0 ? -1.0 : 1.0}]
        }
        set real [expr {$sign * $real}]
        set imaginary [expr {$sign * $imaginary}]
        lappend points [list $frequency [expr {hypot($real, $imaginary) * 1e6}] \
            [expr {-atan2($imaginary, $real) * 180.0 / acos(-1)}]]
    }
    if {[llength $points] < 2} {
        error "$path: no Gm against frequency"
    }
    return $points
}

# Lag at a frequency, in degrees. A delay's lag rises in proportion to frequency, so the points are
# interpolated in frequency, not in its log.
proc ::gmc::lpf5::lag_at {points frequency} {
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points $i-1] low_frequency - low_lag
        lassign [lindex $points $i] high_frequency - high_lag
        if {$frequency >= $low_frequency && $frequency <= $high_frequency} {
            set share [expr {($frequency - $low_frequency) / ($high_frequency - $low_frequency)}]
            return [expr {$low_lag + $share * ($high_lag - $low_lag)}]
        }
    }
    error "the characterisation has no Gm at [format %.4g $frequency] Hz"
}

# What the filter specification takes from the cell. A node has two cell outputs, except node 1 with
# three, and the loss of one output per side is twice its differential conductance over Gm. The lag
# at the ripple edge gives the excess delay, which the compensation takes as exact to 0.01 ns. The pin
# capacitances are rounded to 1 fF and the loss to 0.01% of Gm, so that a rerun gives the same netlist.
proc ::gmc::lpf5::cell_terms {figures edge_hz} {
    set loss [expr {2.0 * [dict get $figures output_conductance] / [dict get $figures gm_s]}]
    set lag [lag_at [dict get $figures gm_response] $edge_hz]
    set delay [expr {tan($lag * acos(-1) / 180.0) / (2.0 * acos(-1) * $edge_hz)}]
    if {$delay < 0} {
        error "Gm leads by [format %.3f [expr {-$lag}]] degrees at the ripple edge, which no lead resistor compensates"
    }
    dict create node_loss [format %.4f $loss] \
        input_capacitance_f [format %.3e [expr {round([dict get $figures input_capacitance] * 1e15) * 1e-15}]] \
        output_capacitance_f [format %.3e [expr {round([dict get $figures output_capacitance] * 1e15) * 1e-15}]] \
        excess_delay_s [format %.2e [expr {round($delay * 1e11) * 1e-11}]]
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
proc ::gmc::lpf5::netlist {spec source elements {note {}}} {
    set header "* Written by gmc netlist from $source and the gm_cell characterisation at tt. Do not edit."
    set lines [list $header]
    if {$note ne {}} {
        lappend lines "* $note"
    }
    lappend lines ".subckt lpf5 inp inn outp outn vtune_n vcm vdda vssa"
    set last [lindex [::gmc::gyrator::nodes $elements] end]
    lappend lines "* transconductors, every second cell on a node with both pairs swapped"
    set cells [::gmc::gyrator::cells $elements]
    foreach cell $cells swapped [alternation $cells] {
        lassign $cell name from to sign
        set inputs [expr {$from eq "in" ? {inp inn} : [list [side $from p $last] [side $from n $last]]}]
        set outputs [list [side $to p $last] [side $to n $last]]
        if {$sign eq "-"} {
            set inputs [lreverse $inputs]
        }
        if {$swapped} {
            set inputs [lreverse $inputs]
            set outputs [lreverse $outputs]
        }
        lappend lines "x$name $inputs $outputs vtune_n vdda vssa gm_cell"
    }
    set delay [dict get $spec excess_delay_s]
    set lead [expr {[dict get $spec compensation] eq "lead" && $delay > 0}]
    lappend lines "* grounded pairs, per side to vssa[expr {$lead ? ", each MIM behind its lead resistor" : ""}]"
    foreach row [::gmc::gyrator::table $spec $elements] {
        set node [dict get $row node]
        lassign [mim_devices [dict get $row mim]] count width drawn
        set total [expr {$drawn + [dict get $row parasitic]}]
        set length [expr {$lead ? [::gmc::compensation::rppd_length \
            [::gmc::compensation::grounded_resistance $delay $total $drawn $count]] : 0}]
        foreach half {p n} {
            set net [side $node $half $last]
            for {set i 1} {$i <= $count} {incr i} {
                if {$lead} {
                    lappend lines [format "xr%s%s%d %s %s_lead%d vssa rppd w=%gu l=%su" $node $half $i \
                        $net $net $i $::gmc::compensation::width $length]
                    set net_mim ${net}_lead$i
                } else {
                    set net_mim $net
                }
                lappend lines [format "xc%s%s%d %s vssa cap_cmim w=%su l=%su" $node $half $i $net_mim $width $width]
            }
        }
    }
    lappend lines "* floating pairs"
    set unit [::gmc::gyrator::unit $spec]
    foreach bridge [::gmc::gyrator::bridges $elements] {
        lassign $bridge name left right value
        lassign [mim_devices [expr {2.0 * $value * $unit}]] count width drawn
        set length [expr {$lead ? [::gmc::compensation::rppd_length \
            [::gmc::compensation::floating_resistance $delay [expr {$drawn / $count}]]] : 0}]
        set name [string tolower $name]
        foreach half {p n} {
            for {set i 1} {$i <= $count} {incr i} {
                set net [side $right $half $last]
                if {$lead} {
                    lappend lines [format "xr%s%s%d %s_lead%d %s vssa rppd w=%gu l=%su" $name $half $i \
                        $name$half $i $net $::gmc::compensation::width $length]
                    set net $name${half}_lead$i
                }
                lappend lines [format "x%s%s%d %s %s cap_cmim w=%su l=%su" $name $half $i \
                    [side $left $half $last] $net $width $width]
            }
        }
    }
    # The reference sits at the cells' own common mode, so the input cell works at the ladder's level.
    lappend lines "* common-mode reference, a gm_cell with its four pins tied"
    lappend lines "xreference vcm vcm vcm vcm vtune_n vdda vssa gm_cell"
    lappend lines ".ends lpf5"
    return "[join $lines \n]\n"
}

# ALTERNATION
# A cell with both its input pair and its output pair swapped carries the same signal, but the
# differential current that a supply change drives through its halves enters the node with the
# opposite sign. Of the cells that drive one node, every second one in ladder order is swapped,
# so that their shared supply terms cancel in pairs. Returns a flag for each cell.
proc ::gmc::lpf5::alternation {cells} {
    set count {}
    lmap cell $cells {
        set node [lindex $cell 2]
        dict incr count $node
        expr {[dict get $count $node] % 2 == 0}
    }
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

# The compensation that the specification names must be the better one for the measured filter, and
# lead resistors must also bring the ideal deck with the cells' lag nearer to the one without it, or
# nothing is written.
proc ::gmc::lpf5::write {source characterisation folder} {
    lassign [specification $source $characterisation] spec figures
    set elements [dict get [::gmc::synthesis $spec] design elements]
    set chosen [dict get $spec compensation]
    if {$chosen eq "lead"} {
        ::gmc::compensation::check [::gmc::compensation::judge $spec $elements $folder] lead
    }
    set comparison [::gmc::compensation::compare $spec $elements [corners $characterisation $figures]]
    set better [::gmc::compensation::better $spec $comparison]
    if {$chosen ne $better} {
        error "the specification names the $chosen compensation, but $better gives the measured filter\
            [format %.3f [lindex [dict get $comparison $better] 0]] dB of ripple at its worst corner against\
            [format %.3f [lindex [dict get $comparison $chosen] 0]] dB"
    }
    set note {}
    if {$chosen eq "fitted"} {
        set elements [dict get $comparison fitted_elements]
        set share [dict get $comparison fitted_share]
        lassign [::gmc::measured::shared $spec $share] spec remedy
        set spec [dict replace $spec compensation $remedy]
        set note "Elements predistorted for a node loss of [dict get $comparison fitted_loss]"
        if {$share > 0} {
            append note " and lead resistors for [format %g $share] of the lag,\
                [format %.3f [expr {[dict get $spec excess_delay_s] * 1e9}]] ns"
        }
        append note ", fitted against the measured cell at every corner."
    }
    netlist $spec $source $elements $note
}

# The filter specification with the terms of the cell at tt, and the figures of that characterisation.
proc ::gmc::lpf5::specification {source characterisation} {
    set spec [::gmc::spec::read $source]
    set figures [read_figures $characterisation]
    list [dict merge $spec [cell_terms $figures [dict get $spec ripple_edge_hz]]] $figures
}

# The admittance of the cell at tt from the figures of the characterisation given, and at every other
# corner from the one beside it.
proc ::gmc::lpf5::corners {characterisation figures} {
    set corners [dict create tt [dict get $figures admittance]]
    foreach corner {slow fast sf fs} {
        set path [file join [file dirname $characterisation] $corner.txt]
        if {![file isfile $path]} {
            error "no characterisation at $path, and the fit needs every corner"
        }
        dict set corners $corner [dict get [read_figures $path] admittance]
    }
    return $corners
}
