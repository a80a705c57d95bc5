package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests supply]
lappend auto_path [file join $root lib]
package require gmc
source [file join $root benches lpf5_supply.tcl]

file delete -force $scratch
file mkdir $scratch

# HELPERS
proc spit {path text} {
    file mkdir [file dirname $path]
    write_file $path $text
}

# The swapped cells of a filter netlist: those whose output pair runs n before p.
proc swapped_cells {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^(x\w+) \S+ \S+ (\w+)n (\w+)p .* gm_cell$} $line -> name first second] && $first eq $second} {
            lappend names $name
        }
    }
    return $names
}

# A netlist with the input and output pairs of the named cells swapped, or with the output pair
# alone where outputs is given.
proc swap_cells {text names {outputs_only 0}} {
    set lines {}
    foreach line [split $text \n] {
        set words [split $line]
        if {[lindex $words 0] in $names} {
            if {$outputs_only} {
                set words [lreplace $words 3 4 [lindex $words 4] [lindex $words 3]]
            } else {
                set words [lreplace $words 1 4 [lindex $words 2] [lindex $words 1] [lindex $words 4] [lindex $words 3]]
            }
            set line [join $words]
        }
        lappend lines $line
    }
    join $lines \n
}

# lpf5 and tune_dac at code 121 and tt on the schematic cells, with the circuit of
# benches/lpf5_supply.sp, the given filter and the given control block.
proc filter_deck {name filter control {models {mos_tt res_typ cap_typ}} {options {}} {edits {}}} {
    global root scratch
    set text [read_file [file join $root benches lpf5_supply.sp]]
    set circuit [deck_body [string range $text 0 [expr {[string first "\n.control" $text] - 1}]]]
    foreach {from to} $edits {
        if {[string first $from $circuit] < 0} {
            error "benches/lpf5_supply.sp has no '$from'"
        }
        set circuit [string map [list $from $to] $circuit]
    }
    lassign $models mos res cap
    set folder [file join $scratch $name]
    spit [file join $folder lpf5.spice] $filter
    set deck "* $name\n$options.lib cornerMOSlv.lib $mos\n.lib cornerRES.lib $res\n.lib cornerCAP.lib $cap\n"
    append deck ".include [file join $root cells gm_cell.spice]\n.include [file join $root cells tune_dac.spice]\n"
    append deck ".include [file join $folder lpf5.spice]\n.param vdd=1.2\n.param code=121\n$circuit\n$control\n.end\n"
    spit [file join $folder deck.sp] $deck
    ::gmc::deck::simulate [file join $folder deck.sp] [file join $folder run]
}

proc response {name filter} {
    filter_deck $name $filter ".control\nset numdgt=12\nac dec 20 10k 20meg\nlet gain = db(v(outp) - v(outn))\nwrdata response.txt gain\n.endc"
}

proc largest_gap {first second} {
    lassign [::gmc::deck::read_response $first] frequencies gains
    lassign [::gmc::deck::read_response $second] other_frequencies other_gains
    if {$frequencies ne $other_frequencies} {
        error "the two responses have other frequencies"
    }
    tcl::mathfunc::max {*}[lmap a $gains b $other_gains {expr {abs($a - $b)}}]
}

# ALTERNATION
test supply-1.0 {every second cell on a node is swapped, in ladder order} -body {
    ::gmc::lpf5::alternation [::gmc::gyrator::cells {C1 1 L2 1 C2 1 C3 1 L4 1 C4 1 C5 1}]
} -result {0 1 0 1 0 0 0 1 1 0 1}

test supply-1.1 {a node's count runs in the order of the cells, whichever node comes first} -body {
    list [::gmc::lpf5::alternation {{a in n1 +} {b n1 n2 -} {c n1 n1 -} {d n2 n1 +} {e n1 n2 +}}] \
        [::gmc::lpf5::alternation {{e n1 n2 +} {d n2 n1 +} {c n1 n1 -} {b n1 n2 -} {a in n1 +}}]
} -result {{0 0 1 0 1} {0 0 1 1 0}}

test supply-1.2 {the committed filter swaps the five cells that the alternation names} -body {
    swapped_cells [read_file [file join $root cells lpf5.spice]]
} -result {xsource xl2_right_in xl4_right_in xl4_left_out xload}

test supply-1.3 {the alternated filter has the plain filter's differential response within 0.01 dB} -body {
    set filter [read_file [file join $root cells lpf5.spice]]
    set plain [swap_cells $filter [swapped_cells $filter]]
    list [swapped_cells $plain] [expr {[largest_gap [response alternated $filter] [response plain $plain]] < 0.01}]
} -result {{} 1}

test supply-1.4 {a cell with only its output pair swapped moves the response by more than 1 dB} -body {
    set filter [read_file [file join $root cells lpf5.spice]]
    set wrong [swap_cells $filter xl2_left_in 1]
    expr {[largest_gap [file join $scratch alternated run] [response sign_error $wrong]] > 1.0}
} -result 1

# BENCH SCRIPT
test supply-2.0 {the nominal header drops the mismatch of every library that has it and keeps the rest} -body {
    lassign [nominal_header ".lib /k/cornerMOSlv.lib mos_ss_mismatch\n.lib /k/cornerRES.lib res_wcs_mismatch\n.lib /k/cornerDIO.lib dio_ss\n.option seed=3\n"] \
        text count
    list $count [string trim $text]
} -result {2 {.lib /k/cornerMOSlv.lib mos_ss
.lib /k/cornerRES.lib res_wcs
.lib /k/cornerDIO.lib dio_ss
.option seed=3}}

test supply-2.1 {the deck body loses its models, cells, supply, code and end, and reaches benches/ from anywhere} -body {
    deck_body "* title\n.lib cornerMOSlv.lib mos_tt\n.include ../cells/lpf5.spice\n.param vdd=1.2\n.param code=121\nvcode code 0 {code}\n.include ../benches/edge_search.inc\n.end\n"
} -result "vcode code 0 {code}\n.include [file join $root benches edge_search.inc]\n"

test supply-2.2 {figures are read once each, and a missing, repeated or garbled one or an error line fails} -body {
    set results [list [figures "held_code = 121\nsupply_rejection_db = 55.5\n" {held_code supply_rejection_db}]]
    foreach log [list "supply_rejection_db = 55.5\n" "held_code = 121\nheld_code = 122\n" "held_code = 12x\n" \
            "Error: no such vector\nheld_code = 121\n"] {
        lappend results [catch {figures $log held_code} message] $message
    }
    set results
} -result {{held_code 121 supply_rejection_db 55.5} 1 {the run printed no held_code} 1 {held_code is printed twice} 1 {held_code is '12x', not a number} 1 {ngspice: Error: no such vector}}

test supply-2.3 {a held code outside 0 to 255 or between codes is refused} -body {
    list [held_code {held_code 0}] [held_code {held_code 255}] [catch {held_code {held_code 256}}] \
        [catch {held_code {held_code -1}}] [catch {held_code {held_code 12.5}}]
} -result {0 255 1 1 1}

test supply-2.4 {the command fails with a message where the sign-off's header is missing} -body {
    set status [catch {exec env SIGNOFF_HEADER=[file join $scratch none.spice] SIGNOFF_NETLIST=x SIGNOFF_DIR=$scratch \
        SIGNOFF_SEED=1 SIGNOFF_CORNER=tt SIGNOFF_TEMP=27 SIGNOFF_VDD=1.2 tclsh [file join $root benches lpf5_supply.tcl]} output]
    list $status [string match "*none.spice does not exist*" $output]
} -result {1 1}

test supply-2.5 {the command fails where a sample's header holds no mismatch library} -body {
    spit [file join $scratch header.spice] ".lib /k/cornerMOSlv.lib mos_tt\n.option seed=1\n"
    set status [catch {exec env SIGNOFF_HEADER=[file join $scratch header.spice] SIGNOFF_NETLIST=x SIGNOFF_DIR=$scratch \
        SIGNOFF_SEED=1 SIGNOFF_CORNER=tt SIGNOFF_TEMP=27 SIGNOFF_VDD=1.2 tclsh [file join $root benches lpf5_supply.tcl]} output]
    list $status [string match "*sample 1 holds no mismatch library*" $output]
} -result {1 1}

# SECOND SIMULATION
# One mismatch sample at tt: the supply rejection from the two AC analyses of the bench against
# a transient with a 20 mV tone of 1 MHz on VDDA, read over five whole periods after 10 us.
test supply-3.0 {the supply rejection of one sample matches a transient with a tone on VDDA within 1 dB} -body {
    set control {.control
ac lin 1 1meg 1meg
let input_gain = abs(v(outp) - v(outn))
set input_text = "$&input_gain"
destroy all
alter vdiff ac = 0
alter vdd ac = 1
ac lin 1 1meg 1meg
let supply_gain = abs(v(outp) - v(outn))
set supply_text = "$&supply_gain"
destroy all
let supply_rejection_db = db($input_text / $supply_text)
echo "supply_rejection_db = $&supply_rejection_db"
option reltol=1e-5 vntol=1e-9
alter @vdd[sin] = [ 1.2 0.02 1meg ]
tran 2n 15u 0 2n
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
let window = time ge 10u
let re = 2 * mean(out * cos(2 * pi * 1e6 * time) * window) / mean(window)
let im = 2 * mean(out * sin(2 * pi * 1e6 * time) * window) / mean(window)
let tone_rejection_db = db($input_text / (sqrt(re * re + im * im) / 0.02))
echo "tone_rejection_db = $&tone_rejection_db"
.endc}
    set run [filter_deck tone [read_file [file join $root cells lpf5.spice]] $control \
        {mos_tt_mismatch res_typ_mismatch cap_typ_mismatch} ".option seed=1\n" \
        {"vdd vdda 0 dc {vdd} ac 0\n" "vdd vdda 0 dc {vdd} ac 0 sin({vdd} 0 1meg)\n"}]
    set values [figures [read_file [file join $run run.log]] {supply_rejection_db tone_rejection_db}]
    expr {abs([dict get $values supply_rejection_db] - [dict get $values tone_rejection_db]) < 1.0}
} -result 1

cleanupTests
