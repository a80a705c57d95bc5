package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root build tests rings]

# HELPERS
proc check_rings {gds {cell rings_cell}} {
    global root
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set"
    }
    set command [list $::env(PYTHON_EXE) [file join $root layout check_rings.py]]
    if {$gds ne {}} {
        lappend command $gds $cell
    }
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

proc check_case {name {cell rings_cell}} {
    global cases
    check_rings [file join $cases $name] $cell
}

# LAYOUTS
test rings-1.0 {the built layouts pass} -body {
    exec make -s -C $root gds 2>@1
    set results {}
    foreach cell {gm_cell tune_dac} {
        lappend results [check_rings [file join $root build gds $cell.gds] $cell]
    }
    join $results \n
} -match glob -result {0 {gm_cell: * MOS devices in closed rings of their kind, * rings tied to their supplies}
0 {tune_dac: * MOS devices in closed rings of their kind, * rings tied to their supplies}}

test rings-1.1 {make check-rings passes on the built layouts} -body {
    exec make -s -C $root check-rings 2>@1
} -match glob -result {gm_cell: * rings tied to their supplies
tune_dac: * rings tied to their supplies}

# CASES
test rings-2.0 {the ring cases build through make} -body {
    exec make -s -C $root ring-cases 2>@1
    llength [glob -directory $cases *.gds]
} -result 14

test rings-2.1 {an NMOS and a PMOS in closed rings of their kind, tied to their supplies, pass} -body {
    check_case good.gds
} -result {0 {rings_cell: 2 MOS devices in closed rings of their kind, 2 rings tied to their supplies}}

test rings-2.2 {a gap in the tap of a ring fails, though its Metal1 is closed} -body {
    check_case tap_gap.gds
} -result {1 {rings_cell: NMOS at (3, 2) lies in no closed p+ ring}}

test rings-2.3 {a gap in the Metal1 of a ring fails, though its tap is closed} -body {
    check_case metal_gap.gds
} -result {1 {rings_cell: NMOS at (3, 2) lies in no closed p+ ring}}

test rings-2.4 {a ring without contacts fails} -body {
    check_case no_contact.gds
} -result {1 {rings_cell: p+ ring at (3, 2) has no contact joining its Activ and Metal1}}

test rings-2.5 {a device in a ring of the other kind fails} -body {
    check_case wrong_kind.gds
} -result {1 {rings_cell: NMOS at (3, 10) lies in an n+ ring, not in a p+ ring
rings_cell: PMOS at (3, 2) lies in a p+ ring, not in an n+ ring}}

test rings-2.6 {rings tied to the wrong supplies fail} -body {
    check_case wrong_supply.gds
} -result {1 {rings_cell: n+ ring at (3, 10) is tied to vssa, not vdda
rings_cell: p+ ring at (3, 2) is tied to vdda, not vssa}}

test rings-2.7 {a ring tied to both supplies fails} -body {
    check_case both_supplies.gds
} -result {1 {rings_cell: p+ ring at (3, 2) is tied to vssa but also to vdda}}

test rings-2.8 {a ring tied to nothing fails, though a vssa label stands nearby} -body {
    check_case untied.gds
} -result {1 {rings_cell: p+ ring at (3, 2) is tied to no vssa label}}

test rings-2.9 {a supply label only in a subcell ties nothing} -body {
    check_case subcell_label.gds
} -result {1 {rings_cell: p+ ring at (3, 2) is tied to no vssa label, as top cell rings_cell has none on metal}}

test rings-2.10 {a device without a ring fails} -body {
    check_case no_ring.gds
} -result {1 {rings_cell: NMOS at (3, 2) lies in no closed p+ ring}}

# INPUTS
test rings-3.1 {an empty layout is an input error} -body {
    check_case empty.gds
} -result [list 2 "check_rings: cell rings_cell in [file join $cases empty.gds] has no MOS device"]

test rings-3.2 {a layout with a ring but no device is an input error} -body {
    check_case no_device.gds
} -result [list 2 "check_rings: cell rings_cell in [file join $cases no_device.gds] has no MOS device"]

test rings-3.3 {a missing GDS is an input error} -body {
    check_case absent.gds
} -result [list 2 "check_rings: no GDS file [file join $cases absent.gds]"]

test rings-3.4 {a truncated GDS is an input error} -body {
    check_case truncated.gds
} -match glob -result {2 {check_rings: cannot read GDS file *truncated.gds: Unexpected end-of-file*}}

test rings-3.5 {a GDS file of no bytes is an input error} -body {
    check_case zero_bytes.gds
} -result [list 2 "check_rings: GDS file [file join $cases zero_bytes.gds] is empty"]

test rings-3.6 {a missing top cell is an input error} -body {
    check_case good.gds rings_other
} -result [list 2 "check_rings: no cell rings_other in [file join $cases good.gds] (top cells: rings_cell)"]

test rings-3.7 {a cell that is not the top cell is an input error} -body {
    check_case subcell_label.gds rings_label
} -result [list 2 "check_rings: cell rings_label in [file join $cases subcell_label.gds] is not a top cell"]

test rings-3.8 {a call without its two arguments is an input error} -body {
    check_rings {}
} -result {2 {usage: check_rings.py GDS CELL}}

cleanupTests
