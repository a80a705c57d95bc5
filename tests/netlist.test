package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests netlist]
lappend auto_path [file join $root lib]
package require gmc

file delete -force $scratch
file mkdir $scratch

# HELPERS
proc read_file {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

proc gmc {args} {
    global root
    set status [catch {exec tclsh [file join $root bin gmc] {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            error "gmc did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# A copy of design/gm_cell.tcl with one key's line replaced, or removed where value is {}.
proc design_case {name key value} {
    global root scratch
    set lines {}
    set found 0
    foreach line [split [read_file [file join $root design gm_cell.tcl]] \n] {
        if {[lindex [split [string trim $line]] 0] eq $key} {
            set found 1
            if {$value eq {}} {
                continue
            }
            set line "$key $value"
        }
        lappend lines $line
    }
    if {!$found} {
        lappend lines "$key $value"
    }
    set path [file join $scratch cases $name.tcl]
    write_file $path [join $lines \n]
    return $path
}

# Gm rising by a constant ratio from the bottom code, as an estimate for the limits.
proc law {bottom ratio code} {
    expr {$bottom * pow($ratio, $code)}
}

set design [::gmc::netlist::read [file join $root design gm_cell.tcl]]

# Both corners span 40 uS to 60 uS over the 256 codes, with steps of about 0.16%.
proc range_law {bottom top} {
    list law $bottom [expr {pow($top / $bottom, 1.0 / 255)}]
}

proc missed {estimates {cells {}}} {
    global design
    lindex [::gmc::netlist::limits $design $estimates $cells] 1
}

# GENERATED NETLISTS
# The tables hold every length that the cell specification offers.
set lengths {2.83 5.66 6.96 9.84 12.5}
foreach corner {slow fast} {
    gmc gmid $corner -lengths $lengths -out [file join $scratch tables]
}
set lock [::gmc::lock::read [file join $root signoff rx_filter.limits.toml]]
set slow [::gmc::netlist::tables [file join $scratch tables] slow $lock]
set fast [::gmc::netlist::tables [file join $scratch tables] fast $lock]

test netlist-1.0 {the committed schematics and cell benches equal what gmc netlist writes from the tables, and no other bench claims the tool} -body {
    lassign [gmc netlist design/gm_cell.tcl -tables [file join $scratch tables] -out [file join $scratch cells] \
        -benches [file join $scratch benches] -report [file join $scratch report]] status output
    set differ {}
    foreach name {gm_cell gm_cell_single tune_dac} {
        if {[read_file [file join $scratch cells $name.spice]] ne [read_file [file join $root cells $name.spice]]} {
            lappend differ $name.spice
        }
    }
    foreach name [concat [lmap name $::gmc::benches::names {set _ $name.sp}] line_load.inc] {
        if {[read_file [file join $scratch benches $name]] ne [read_file [file join $root benches $name]]} {
            lappend differ $name
        }
    }
    # A committed bench that the tool does not write must not claim to be written by it.
    set written [lsort [glob -tails -directory [file join $scratch benches] *.sp]]
    set claimed {}
    foreach path [glob -directory [file join $root benches] *.sp] {
        if {[string match "* Written by gmc netlist*" [read_file $path]]} {
            lappend claimed [file tail $path]
        }
    }
    list $status $differ [expr {$written eq [lsort $claimed]}] \
        [string match "* Written by gmc netlist from design/gm_cell.tcl*" \
            [read_file [file join $root cells gm_cell.spice]]] \
        [string match "* Written by gmc netlist from design/gm_cell.tcl and design/benches/gm_code.sp.*" \
            [read_file [file join $root benches gm_code.sp]]]
} -result {0 {} 1 1 1}

# The schematic figures of gm_code are 77.01 uS at the top code at slow and 37.40 uS at the bottom code
# at fast (the sizing run of the cell note, Sizing). The estimate lies low by 15% and 25% there, as the
# cell note says.
test netlist-1.1 {the table estimates lie within 30% of the schematic figures} -body {
    set report [read_file [file join $scratch report sizing.txt]]
    regexp -line {^slow_top_us\s+(\S+)} $report -> top
    regexp -line {^fast_bottom_us\s+(\S+)} $report -> bottom
    list [expr {abs($top / 77.01 - 1) < 0.3}] [expr {abs($bottom / 37.40 - 1) < 0.3}]
} -result {1 1}

test netlist-1.2 {tables missing for a corner are an error and write nothing} -body {
    lassign [gmc netlist design/gm_cell.tcl -tables [file join $scratch none] -out [file join $scratch none_cells]] \
        status output
    list $status [string match "*gm/ID table * does not exist" $output] [file exists [file join $scratch none_cells]]
} -result {1 1 0}

test netlist-1.3 {a table of the wrong corner is refused} -setup {
    file mkdir [file join $scratch swapped slow] [file join $scratch swapped fast]
    foreach name {nmos.txt pmos.txt} {
        file copy -force [file join $scratch tables fast $name] [file join $scratch swapped slow $name]
        file copy -force [file join $scratch tables fast $name] [file join $scratch swapped fast $name]
    }
} -body {
    lassign [gmc netlist design/gm_cell.tcl -tables [file join $scratch swapped] -out [file join $scratch swapped_cells]] \
        status output
    list $status [string match "*holds corner fast, not slow" $output]
} -result {1 1}

test netlist-1.8 {a table with a garbled row is refused and nothing is written} -setup {
    file mkdir [file join $scratch garbled slow] [file join $scratch garbled fast]
    foreach corner {slow fast} {
        foreach name {nmos.txt pmos.txt} {
            file copy -force [file join $scratch tables $corner $name] [file join $scratch garbled $corner $name]
        }
    }
    set lines [split [read_file [file join $scratch garbled slow nmos.txt]] \n]
    set index [lsearch -regexp $lines {^[0-9]}]
    write_file [file join $scratch garbled slow nmos.txt] [join [lreplace $lines $index $index "1.000 fifty 0.3"] \n]
} -body {
    lassign [gmc netlist design/gm_cell.tcl -tables [file join $scratch garbled] -out [file join $scratch garbled_cells]] \
        status output
    list $status [string match "*nmos.txt line * cannot read *fifty*" $output] [file exists [file join $scratch garbled_cells]]
} -result {1 1 0}

test netlist-1.9 {limits whose kit is nokit are refused} -setup {
    set text [string map {{kit = "ihp-sg13g2"} {kit = "nokit"}} [read_file [file join $root signoff rx_filter.limits.toml]]]
    write_file [file join $scratch cases nokit.toml] $text
} -body {
    lassign [gmc netlist design/gm_cell.tcl -tables [file join $scratch tables] -lock [file join $scratch cases nokit.toml] \
        -out [file join $scratch nokit_cells]] status output
    list $status [string match "*nokit*" $output] [file exists [file join $scratch nokit_cells]]
} -result {1 1 0}

# BENCH TEMPLATES
# A copy of the bench templates without the one named skip, with text replaced by edit in the others.
proc template_case {name skip edit} {
    global root scratch
    set folder [file join $scratch templates $name]
    file mkdir $folder
    foreach path [glob -directory [file join $root design benches] *.sp] {
        if {[file rootname [file tail $path]] ne $skip} {
            write_file [file join $folder [file tail $path]] [string map $edit [read_file $path]]
        }
    }
    return $folder
}

foreach {number name about skip edit message} {
    1.4 unknown  {an unknown placeholder} {} {@TARGET_US@ @TARGET_UA@}
        {*gm_code.sp line * unknown placeholder @TARGET_UA@}
    1.5 unfilled {a placeholder without its closing sign} {} {@TARGET_US@ @TARGET_US}
        {*gm_code.sp line * placeholder @TARGET_US is left unfilled}
    1.6 missing  {a template missing} gm_cm_kick {}
        {*bench template */gm_cm_kick.sp does not exist}
} {
    test netlist-$number "bench templates with $about are refused and nothing is written" -body {
        set folder [file join $scratch template_$name]
        lassign [gmc netlist design/gm_cell.tcl -templates [template_case $name $skip $edit] \
            -tables [file join $scratch tables] -out [file join $folder cells] -benches [file join $folder benches] \
            -report [file join $folder report]] status output
        list $status [string match $message $output] [file exists $folder]
    } -result {1 1 0}
}

# At gm_s 47.5e-6 the target of every bench is 47.5 uS, and every other line stays as committed, the
# window of gm_code included, since it is set as ratios of the target. The sizing moves with the target,
# so the written cells are not compared here.
test netlist-1.7 {a changed gm_s in the cell specification changes the target line of every bench that has one} -body {
    set folder [file join $scratch target]
    lassign [gmc netlist [design_case target gm_s 47.5e-6] -tables [file join $scratch tables] \
        -out [file join $folder cells] -benches [file join $folder benches] -report [file join $folder report]] \
        status output
    set changed {}
    foreach name $::gmc::benches::names {
        set written [split [read_file [file join $folder benches $name.sp]] \n]
        set committed [split [read_file [file join $root benches $name.sp]] \n]
        foreach line [lrange $written 1 end] before [lrange $committed 1 end] {
            if {$line ne $before} {
                lappend changed $line
            }
        }
    }
    set targeted 0
    foreach name $::gmc::benches::names {
        incr targeted [regexp -line {^let target = 50$} [read_file [file join $root benches $name.sp]]]
    }
    list $status [expr {$targeted > 0 && [llength $changed] == $targeted}] [lsort -unique $changed]
} -result {0 1 {{let target = 47.5}}}

# SPECIFICATION ERRORS
foreach {number name key value message} {
    2.0 missing   load_ratio     {}             {*load_ratio is missing}
    2.1 garbled   link_nmos      {{w 20 l}}     {*link_nmos: expected w, l and ng*}
    2.2 negative  coarse_ratio   -1.5           {*coarse_ratio: -1.5 is outside 1.01 to 4}
    2.3 word      cross_ratio    large          {*cross_ratio: 'large' is not a number}
    2.4 empty     line_lengths   {{}}           {*line_lengths: expected at least one value, got 0}
    2.5 stray     tail_width     0.3            {*unknown key tail_width}
} {
    test netlist-$number "a cell specification with a $name entry is refused" -body {
        lassign [gmc netlist [design_case $name $key $value] -tables [file join $scratch tables] \
            -out [file join $scratch refused]] status output
        list $status [string match $message $output] [file exists [file join $scratch refused]]
    } -result {1 1 0}
}

# SIZING LIMITS
test netlist-3.0 {the estimates of the specification meet every limit} -body {
    missed [dict create slow [range_law 40e-6 60e-6] fast [range_law 40e-6 60e-6]]
} -result {}

test netlist-3.1 {a top code just under the top ratio is reported} -body {
    missed [dict create slow [range_law 40e-6 57.49e-6] fast [range_law 40e-6 60e-6]]
} -result {{Gm at the top code at slow is 57.49 uS against at least 57.50 uS}}

test netlist-3.2 {the least top code is judged, in the other order} -body {
    missed [dict create slow [range_law 40e-6 60e-6] fast [range_law 40e-6 57.49e-6]]
} -result {{Gm at the top code at fast is 57.49 uS against at least 57.50 uS}}

test netlist-3.3 {a bottom code just over the bottom ratio is reported} -body {
    missed [dict create slow [range_law 43.51e-6 60e-6] fast [range_law 40e-6 60e-6]]
} -result {{Gm at the bottom code at slow is 43.51 uS against at most 43.50 uS}}

test netlist-3.4 {the greatest bottom code is judged, in the other order} -body {
    missed [dict create slow [range_law 40e-6 60e-6] fast [range_law 43.51e-6 60e-6]]
} -result {{Gm at the bottom code at fast is 43.51 uS against at most 43.50 uS}}

test netlist-3.5 {a code step just over the DAC's step limit is reported} -body {
    missed [dict create slow {law 2e-6 1.0151} fast [range_law 40e-6 60e-6]]
} -match glob -result {{the code step near target at slow is 1.51% against at most 1.50%}}

test netlist-3.6 {the greatest step is judged, in the other order, and one just under passes} -body {
    list [missed [dict create slow {law 2e-6 1.0149} fast {law 2e-6 1.0151}]] \
        [missed [dict create slow {law 2e-6 1.0149} fast {law 2e-6 1.0149}]]
} -result {{{the code step near target at fast is 1.51% against at most 1.50%}} {}}

test netlist-3.7 {fingers just past both finger limits are reported} -body {
    set text "XWIDE a b c vdda sg13_lv_pmos w=11.02u l=1u ng=2\nXNARROW a b c vssa sg13_lv_nmos w=0.14u l=1u ng=1\n"
    missed [dict create slow [range_law 40e-6 60e-6]] [dict create case $text]
} -result {{NARROW has fingers of 0.14 um against at least 0.15 um} {WIDE has fingers of 5.51 um against at most 5.5 um}}

test netlist-3.8 {an estimate that does not rise is an error} -body {
    missed [dict create slow {law 50e-6 1.0}]
} -returnCodes error -result {the estimate at slow gives no rising Gm from the bottom to the top code}

test netlist-3.9 {an estimate that is not a number is an error} -body {
    missed [dict create slow {apply {{code} {return nan}}}]
} -returnCodes error -result {the estimate at slow gives no rising Gm from the bottom to the top code}

# Device counts one over and at each cell's limit, from lines of instances.
proc instances {count} {
    string repeat "XM a b c vssa sg13_lv_nmos w=1u l=1u ng=1\n" $count
}

test netlist-3.10 {a cell one device over its count is reported and one at its count passes} -body {
    list [missed [dict create slow [range_law 40e-6 60e-6]] [dict create gm_cell.spice [instances 41] tune_dac.spice [instances 60]]] \
        [missed [dict create slow [range_law 40e-6 60e-6]] [dict create gm_cell.spice [instances 40] tune_dac.spice [instances 61]]] \
        [missed [dict create slow [range_law 40e-6 60e-6]] [dict create gm_cell.spice [instances 40] tune_dac.spice [instances 60]]]
} -result {{{gm_cell has 41 devices against at most 40}} {{tune_dac has 61 devices against at most 60}} {}}

# CHOICES
proc chosen {key value} {
    global design slow fast
    lassign [::gmc::netlist::size [dict replace $design $key $value] $slow $fast] sizes missed
    list $sizes $missed
}

test netlist-3.11 {a reserve just over the widest candidate's headroom is reported and one just under passes} -body {
    lassign [chosen headroom_reserve [dict get $design headroom_reserve]] sizes missed
    set widest [expr {[dict get $design headroom_reserve] + [dict get $sizes headroom_widest_v]}]
    lassign [chosen headroom_reserve [expr {$widest + 0.001}]] - over
    lassign [chosen headroom_reserve [expr {$widest - 0.001}]] - under
    list [expr {[dict get $sizes headroom_left_v] >= 0}] $missed \
        [lindex $over 0] $under
} -result {1 {} {the inverters leave -1 mV of headroom at slow and the top code against at least 0 mV} {}}

test netlist-3.12 {the least gm/ID is chosen whatever the order of the candidates} -body {
    lassign [chosen inverter_lengths_nmos [dict get $design inverter_lengths_nmos]] forward
    lassign [chosen inverter_lengths_nmos [lreverse [dict get $design inverter_lengths_nmos]]] backward
    lassign [chosen inverter_lengths_pmos [lreverse [dict get $design inverter_lengths_pmos]]] swapped
    list [expr {[dict get $forward inverter_nmos] eq [dict get $backward inverter_nmos]}] \
        [expr {[dict get $forward inverter_pmos] eq [dict get $swapped inverter_pmos]}]
} -result {1 1}

test netlist-3.13 {a saturation limit just under the least that M8 needs is reported and one just over passes} -body {
    lassign [chosen line_saturation 1.0] sizes
    set least [dict get $sizes line_least_saturation_v]
    lassign [chosen line_saturation [expr {$least - 0.0005}]] - over
    lassign [chosen line_saturation [expr {$least + 0.0005}]] - under
    list [string match "M8 needs * mV to saturate at slow and the top code against at most * mV" [lindex $over 0]] $under
} -result {1 {}}

test netlist-3.14 {a step limit just over the five-bit step gives five fine bits and a mismatch with the code pins} -body {
    set five [expr {(1.5 - 1) / 32 + 1e-4}]
    lassign [chosen dac_max_step $five] sizes
    lassign [chosen dac_max_step [expr {(1.5 - 1) / 32 - 1e-4}]] six
    list [dict get $sizes fine_bits] [dict get $six fine_bits] [::gmc::netlist::dac_ports $sizes]
} -result {5 6 {coarse1 coarse0 fine4 fine3 fine2 fine1 fine0}}

# FILTER NETLIST
test netlist-4.0 {the committed filter equals what gmc netlist writes from a characterisation at every corner} -body {
    set status {}
    foreach corner {tt slow fast sf fs} {
        lappend status [lindex [gmc characterise $corner -out [file join $scratch characterisation]] 0]
    }
    lassign [gmc netlist design/lpf5.tcl -characterisation [file join $scratch characterisation tt.txt] \
        -out [file join $scratch filter] -compensation [file join $scratch compensation]] written message
    list $status $written [expr {[read_file [file join $scratch filter lpf5.spice]] eq \
        [read_file [file join $root cells lpf5.spice]]}] \
        [string match "* Written by gmc netlist from design/lpf5.tcl and*" [read_file [file join $root cells lpf5.spice]]]
} -result {{0 0 0 0 0} 0 1 1}

test netlist-4.1 {the filter has eleven ladder cells and a reference cell, no m= and no device left unsized} -body {
    set text [read_file [file join $root cells lpf5.spice]]
    list [regexp -all -line {^x\S+ .* gm_cell$} $text] \
        [regexp -all -line {^xreference vcm vcm vcm vcm vtune_n vdda vssa gm_cell$} $text] [regexp -nocase {\sm=} $text] \
        [regexp -all -line {^x\S+ \S+ \S+ cap_cmim w=\S+u l=\S+u$} $text]
} -match glob -result {12 1 0 *}

# A characterisation written from a text with LINES.
proc characterisation_case {name lines} {
    global scratch
    set path [file join $scratch characterisations $name.txt]
    write_file $path [join $lines \n]
    return $path
}

set good {{code = 64} {gm_us = 49.5} {output_conductance = 2.9e-07} {output_capacitance = 2.4e-13}
    {input_capacitance = 2.75e-12} {gm_response 1e6 49.5 1.5} {gm_response 2e6 49.5 2.5}
    {cell_admittance 1e6 0 8.6e-06 0 0 -4.95e-05 1e-06 3e-07 7.5e-07}
    {cell_admittance 2e6 0 1.7e-05 0 0 -4.95e-05 2e-06 3e-07 1.5e-06}}

foreach {number name edit message} {
    4.2 missing   {input_capacitance = 2.75e-12}  {*: no input_capacitance}
    4.3 repeated  {code = 64}                      {*: code given twice}
    4.4 garbled   {gm_us = 49.5}                   {*: gm_us is 'fifty', not a number}
    4.5 negative  {output_capacitance = 2.4e-13}   {*: output_capacitance is -2.4e-13, not positive}
} {
    test netlist-$number "a characterisation with a $name figure is refused" -body {
        set lines $good
        set index [lsearch -exact $lines $edit]
        switch $name {
            missing {set lines [lreplace $lines $index $index]}
            repeated {lappend lines $edit}
            garbled {set lines [lreplace $lines $index $index {gm_us = fifty}]}
            negative {set lines [lreplace $lines $index $index {output_capacitance = -2.4e-13}]}
        }
        list [catch {::gmc::lpf5::read_figures [characterisation_case $name $lines]} result] \
            [string match $message $result]
    } -result {1 1}
}

test netlist-4.6 {a missing characterisation is refused and no filter is written} -body {
    lassign [gmc netlist design/lpf5.tcl -characterisation [file join $scratch none tt.txt] \
        -out [file join $scratch no_filter]] status output
    list $status [string match "*no characterisation at *none/tt.txt" $output] [file exists [file join $scratch no_filter]]
} -result {1 1 0}

# At 2.9e-07 S differential and 49.5 uS, each of the two outputs on a node loses 0.59 uS a side,
# which is 1.17% of Gm over the node.
test netlist-4.7 {the node loss is twice the output conductance over Gm} -body {
    dict get [::gmc::lpf5::cell_terms [::gmc::lpf5::read_figures [characterisation_case loss $good]] 1.382e6] node_loss
} -result 0.0117

# Side s of a square cap_cmim gives 1.5 fF/um2 s^2 and 40 aF/um on its four edges.
test netlist-4.8 {a MIM pair side of 8 pF is one device and one just over is two} -body {
    lassign [::gmc::lpf5::mim_devices 8e-12] one one_side one_value
    lassign [::gmc::lpf5::mim_devices 8.01e-12] two two_side two_value
    list $one [expr {abs($one_value - 8e-12) < 0.01e-12}] $two [expr {abs($two_value - 8.01e-12) < 0.01e-12}] \
        [format %.2f $one_side]
} -result {1 1 2 1 72.98}

test netlist-4.9 {a MIM device under 7 um is refused} -body {
    ::gmc::lpf5::mim_devices 0.05e-12
} -returnCodes error -match glob -result {a MIM device of 5e-14 F would be * um wide, under 7 um}

# gm_cell at tt and CODE with the bias of the characterisation deck, in a transient where either the
# differential input (ramp input) or the output short (ramp output) rises by 10 mV from 1 us to 3 us.
proc ramp_deck {code ramp} {
    global root
    set text "* gm_cell with its [expr {$ramp eq "input" ? "differential input" : "output short"}] ramped\n"
    append text ".lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n.temp 27\n"
    append text ".include [file join $root cells gm_cell.spice]\n"
    append text ".include [file join $root cells tune_dac.spice]\n"
    append text ".param vdd=1.2\n"
    # With the lean cell, trapezoidal steps ring at the ideal sources, from rail to rail on the input
    # ramp and by nanoamps on the output ramp, where the readings are of that size. Gear steps do not.
    append text ".option reltol=1e-4 noopiter method=gear\n"
    append text "vdd vdda 0 dc {vdd}\n"
    append text "vcode code 0 $code\n[::gmc::benches::code_sources {{vdd}}]\n"
    append text "xdac $::gmc::netlist::code_ports vtune_n vdda 0 tune_dac\n"
    set held "dc 0"
    set rising "pwl(0 0 1u 0 3u 10m)"
    append text "vdiff diff 0 [expr {$ramp eq "input" ? $rising : $held}]\n"
    append text "ecommonp common half outp 0 0.5\necommonn half 0 outn 0 0.5\n"
    append text "einp inp common diff 0 0.5\neinn inn common diff 0 -0.5\n"
    append text "xdut inp inn outp outn vtune_n vdda 0 gm_cell\n"
    append text "vshort outp outn [expr {$ramp eq "output" ? $rising : $held}]\n"
    append text ".control\ntran 10n 3u 0 10n\n"
    append text "let input_current = (i(einn) - i(einp)) / 2\n"
    append text "let output_current = -i(vshort)\n"
    append text "meas tran input_middle find input_current at=2u\n"
    append text "meas tran output_first find output_current at=1.5u\n"
    append text "meas tran output_second find output_current at=2.5u\n"
    append text ".endc\n.end\n"
}

# The figures of the characterisation that netlist-4.0 writes, run here where that test did not run.
proc characterisation_figures {} {
    global scratch
    set characterisation [file join $scratch characterisation tt.txt]
    if {![file isfile $characterisation]} {
        gmc characterise tt -out [file dirname $characterisation]
    }
    ::gmc::lpf5::read_figures $characterisation
}

# The three currents of a ramp deck, in A.
proc ramp_currents {code ramp} {
    global scratch
    set deck [file join $scratch ramps $ramp.sp]
    write_file $deck [ramp_deck $code $ramp]
    set folder [::gmc::deck::simulate $deck [file join $scratch ramps runs $ramp]]
    set log [read_file [file join $folder run.log]]
    set currents {}
    foreach name {input_middle output_first output_second} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "[file join $folder run.log]: no $name"
        }
        dict set currents $name $value
    }
    return $currents
}

# The input ramp moves inp at 2.5 kV/s, half of the differential 5 kV/s, so the current into inp over
# that rate is the input capacitance of one pin. The inputs sit at the output common mode, which moves
# with the square of the differential input, so the reading is half the difference of the currents into
# inp and inn, which keeps only the differential part. Part of the input capacitance settles over
# microseconds, so this current still rises at the middle of the ramp, where it is read.
# The output ramp forces the short at 5 kV/s with the input held, and its current is i = G v + C dv/dt,
# with G the differential conductance and C the differential capacitance, half the figure per pin.
# Between 2.5 mV and 7.5 mV on the ramp the current grows by G times 5 mV, and the first current less
# G times 2.5 mV leaves C times the rate.
# A wrong factor of 0.5 or 2 in the characterisation puts its figure at half or twice these readings,
# and a swapped sense gives a negative ratio, both far outside the bounds.
test netlist-4.10 {a transient with ramps agrees with the characterisation at tt on the input and output figures} -body {
    set figures [characterisation_figures]
    set code [dict get $figures code]
    set rate 5e3
    set input [ramp_currents $code input]
    set output [ramp_currents $code output]
    set first [dict get $output output_first]
    set second [dict get $output output_second]
    set conductance [expr {($second - $first) / 5e-3}]
    set measured [dict create \
        input_capacitance [expr {[dict get $input input_middle] / ($rate / 2)}] \
        output_capacitance [expr {2 * ($first - $conductance * 2.5e-3) / $rate}] \
        output_conductance $conductance]
    set missed {}
    foreach {name bound} {input_capacitance 0.1 output_capacitance 0.2 output_conductance 0.2} {
        set ratio [expr {[dict get $measured $name] / [dict get $figures $name]}]
        if {abs($ratio - 1) > $bound} {
            lappend missed [format "%s from the ramps is %.4g times the characterisation's, against %.2f to %.2f" \
                $name $ratio [expr {1 - $bound}] [expr {1 + $bound}]]
        }
    }
    return $missed
} -result {}

# The output figures alone, from the output ramp of netlist-4.10, which stays in as a listed miss
# for its input capacitance.
test netlist-4.11 {a transient with a ramp on the short agrees with the characterisation on the output figures} -body {
    set figures [characterisation_figures]
    set output [ramp_currents [dict get $figures code] output]
    set first [dict get $output output_first]
    set conductance [expr {([dict get $output output_second] - $first) / 5e-3}]
    set capacitance [expr {2 * ($first - $conductance * 2.5e-3) / 5e3}]
    list [expr {abs($capacitance / [dict get $figures output_capacitance] - 1) < 0.2}] \
        [expr {abs($conductance / [dict get $figures output_conductance] - 1) < 0.2}]
} -result {1 1}

cleanupTests
