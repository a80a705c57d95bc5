package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set fixtures [file join $root tests cases twin_coupling]
set cases [file join $root build tests twin_coupling]
file mkdir $cases

# HELPERS
proc twin_coupling {args} {
    global root
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set"
    }
    set command [list $::env(PYTHON_EXE) [file join $root layout twin_coupling.py] {*}$args]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

proc measure {name args} {
    global fixtures
    twin_coupling [file join $fixtures $name] gm_cell {*}$args
}

proc fixture {name} {
    global fixtures
    file join $fixtures $name
}

proc write_netlist {name text} {
    global cases
    set path [file join $cases $name]
    set stream [open $path wb]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# TABLES
test twin_coupling-1.1 {a balanced cell lists every twin pair with a difference of 0} -body {
    measure balanced.spice
} -result {0 {gm_cell: 7 coupling capacitors between 7 pairs of nets, 3 to ground left out
3 twin pairs, all listed
pair           fF  twin pair      fF  difference fF
biasa vdda  3.250  biasb vdda  3.250          0.000
inn topa    0.800  inp topb    0.800          0.000
outn topa   2.100  outp topb   2.100          0.000}}

test twin_coupling-1.2 {an imbalance larger on half b and one larger on half a are both found, largest first} -body {
    measure imbalanced.spice
} -result {0 {gm_cell: 6 coupling capacitors between 6 pairs of nets, 1 to ground left out
3 twin pairs, all listed
pair               fF  twin pair         fF  difference fF
outp topb      11.500  outn topa      2.100          9.400
biasa vssa      4.200  biasb vssa     1.000          3.200
foota vtune_n   0.600  footb vtune_n  0.600          0.000}}

# outp to topb is 4.7f + 0.0023p + 1.1e-15 + 800a = 4.7 + 2.3 + 1.1 + 0.8 = 8.9 fF.
# outn to topa is 2.05fF + 350e-18 + 2 times 0.5f = 2.05 + 0.35 + 1.0 = 3.4 fF.
# The difference is 8.9 - 3.4 = 5.5 fF. SPICE reads 1.5F from topa to vdda as 1.5 fF, like 1.5f on half b.
test twin_coupling-1.3 {the figures agree with a hand calculation over SPICE suffixes, case and m} -body {
    measure hand.spice
} -result {0 {gm_cell: 9 coupling capacitors between 4 pairs of nets, 0 to ground left out
2 twin pairs, all listed
pair          fF  twin pair     fF  difference fF
outp topb  8.900  outn topa  3.400          5.500
topa vdda  1.500  topb vdda  1.500          0.000}}

test twin_coupling-1.4 {capacitors listed in both node orders add up, and a missing twin counts as 0 fF} -body {
    measure orders.spice
} -result {0 {gm_cell: 3 coupling capacitors between 2 pairs of nets, 0 to ground left out
1 twin pair, all listed
pair           fF  twin pair      fF  difference fF
biasa vdda  2.000  biasb vdda  0.500          1.500}}

test twin_coupling-1.5 {continuation lines join ports, instances and capacitors, past a comment} -body {
    measure continuation.spice
} -result {0 {gm_cell: 3 coupling capacitors between 3 pairs of nets, 0 to ground left out
2 twin pairs, all listed
pair          fF  twin pair     fF  difference fF
outp topb  3.200  outn topa  1.200          2.000
topa vssa  0.500  topb vssa  0.000          0.500}}

# wella differs by 3.0011 fF and anta by 3.0000 fF, just over the 0.001 fF to which pairs are rounded.
test twin_coupling-1.6 {the 10th pair lies just over the resolution above the 11th and is listed, the 11th is not} -body {
    measure count.spice
} -result {0 {gm_cell: 12 coupling capacitors between 12 pairs of nets, 0 to ground left out
12 twin pairs, the 10 of largest difference listed
pair            fF  twin pair      fF  difference fF
k1a vdda    12.000  k1b vdda    0.000         12.000
k2a vdda    11.000  k2b vdda    0.000         11.000
k3a vdda    10.000  k3b vdda    0.000         10.000
k4a vdda     9.000  k4b vdda    0.000          9.000
k5a vdda     8.000  k5b vdda    0.000          8.000
k6a vdda     7.000  k6b vdda    0.000          7.000
k7a vdda     6.000  k7b vdda    0.000          6.000
k8a vdda     5.000  k8b vdda    0.000          5.000
k9a vdda     4.000  k9b vdda    0.000          4.000
vdda wella   3.001  vdda wellb  0.000          3.001}}

# zooa differs by 3.0004 fF, under the resolution above anta, so the two tie and go in alphabetical order.
test twin_coupling-1.7 {differences within the resolution tie and are listed in alphabetical order} -body {
    lrange [split [lindex [measure count.spice --count 12] 1] \n] end-2 end
} -result {{vdda wella   3.001  vdda wellb  0.000          3.001} {anta vdda    3.000  antb vdda   0.000          3.000} {vdda zooa    3.000  vdda zoob   0.000          3.000}}

test twin_coupling-1.8 {the nodes of a resistive extraction fold into their nets} -body {
    measure resistive.spice
} -result {0 {gm_cell: 3 coupling capacitors between 2 pairs of nets, 1 to ground left out, 1 within one net left out
1 twin pair, all listed
pair          fF  twin pair     fF  difference fF
outp topb  4.000  outn topa  1.000          3.000}}

# xhalfa_out couples 2 fF to vdda and xhalfb_out 1 fF. The tool pairs only a final a or b, so this
# case fails and stays listed in tests/misses.
test twin_coupling-1.9 {twins told apart inside the name, by their instance, are paired} -body {
    measure instance_names.spice
} -result {0 {gm_cell: 4 coupling capacitors between 4 pairs of nets, 0 to ground left out
2 twin pairs, all listed
pair                fF  twin pair           fF  difference fF
vdda xhalfa_out  2.000  vdda xhalfb_out  1.000          1.000
outp vdda        1.500  outn vdda        1.000          0.500}}

# INPUTS
test twin_coupling-2.1 {a missing netlist is an input error} -setup {
    file delete [file join $cases absent.spice]
} -body {
    twin_coupling [file join $cases absent.spice] gm_cell
} -result [list 2 "twin_coupling: cannot read netlist [file join $cases absent.spice]: No such file or directory"]

test twin_coupling-2.2 {a netlist without the subcircuit is an input error} -body {
    twin_coupling [fixture balanced.spice] gm_other
} -result [list 2 "twin_coupling: netlist [fixture balanced.spice] has no subcircuit gm_other"]

test twin_coupling-2.3 {a capacitor with one net is an input error} -body {
    measure garbled.spice
} -result [list 2 "twin_coupling: [fixture garbled.spice]:3: capacitor C1 needs two nets and a value"]

test twin_coupling-2.4 {a capacitor value that is not a number is an input error} -body {
    measure not_a_number.spice
} -result [list 2 "twin_coupling: [fixture not_a_number.spice]:2: value {cpar} of capacitor C0 is not a number"]

test twin_coupling-2.5 {an element letter the tool does not know, here a transmission line, is an input error} -body {
    measure unknown_element.spice
} -result [list 2 "twin_coupling: [fixture unknown_element.spice]:3: unknown element letter T in T0"]

test twin_coupling-2.6 {a cell with capacitors to ground only is an input error} -body {
    measure ground_only.spice
} -result [list 2 "twin_coupling: subcircuit gm_cell in [fixture ground_only.spice] has no coupling capacitor (3 capacitors to ground)"]

test twin_coupling-2.7 {a cell whose pairs are all their own twins is an input error} -body {
    twin_coupling [fixture no_twins.spice] tune_dac
} -result [list 2 "twin_coupling: subcircuit tune_dac in [fixture no_twins.spice] has no pair of nets whose twins form another pair, so there is nothing to compare"]

test twin_coupling-2.8 {an instance of a subcircuit holding capacitors is an input error} -body {
    measure hierarchy.spice
} -result [list 2 "twin_coupling: [fixture hierarchy.spice]:5: instance Xhalfa of subcircuit half holds capacitors, which this tool does not flatten"]

test twin_coupling-2.9 {a cell only in an included file is an input error that names the include} -body {
    twin_coupling [write_netlist include.spice "* extraction\n.include gm_cell.pex\n"] gm_cell
} -result [list 2 "twin_coupling: netlist [file join $cases include.spice] has no subcircuit gm_cell (this tool does not follow the .include and .lib statements on line 2)"]

test twin_coupling-2.10 {a subcircuit without .ends is an input error} -body {
    twin_coupling [write_netlist open.spice ".subckt gm_cell outp outn\nC0 outp outn 1f\n"] gm_cell
} -result [list 2 "twin_coupling: [file join $cases open.spice]:1: .subckt gm_cell has no .ends"]

test twin_coupling-2.11 {a count under 1 is an input error} -body {
    measure balanced.spice --count 0
} -result {2 {twin_coupling: --count takes a whole number of 1 or more, not 0}}

test twin_coupling-2.12 {a call without its two arguments is an input error} -body {
    twin_coupling [fixture balanced.spice]
} -result {2 {usage: twin_coupling.py EXTRACTED.spice CELL [--count N]}}

cleanupTests
