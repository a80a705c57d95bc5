package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root build tests ports]
set netlist [file join $root tests cases ports_cell.spice]

# HELPERS
proc check_ports {gds {netlistFile {}} {cell ports_cell}} {
    global root cases netlist
    if {$netlistFile eq {}} {
        set netlistFile $netlist
    }
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set"
    }
    set command [list $::env(PYTHON_EXE) [file join $root layout check_ports.py]]
    if {$gds ne {}} {
        lappend command [file join $cases $gds] $netlistFile $cell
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

proc write_netlist {name text} {
    global cases
    set path [file join $cases $name]
    set stream [open $path wb]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# CASES
test ports-1.0 {the port cases build through make} -body {
    exec make -s -C $root port-cases 2>@1
    llength [glob -directory $cases *.gds]
} -result 7

# PORTS
test ports-1.1 {every port labelled on its metal passes} -body {
    check_ports good.gds
} -result {0 {ports_cell: all 6 ports labelled on metal}}

test ports-1.2 {a missing label and a label in the wrong case fail, one line each} -body {
    check_ports missing_label.gds
} -result {1 {missing outn: no label in top cell ports_cell
missing vdda: no label in top cell ports_cell (a label VDDA differs in case)}}

test ports-1.3 {a label only in a subcell fails} -body {
    check_ports subcell_label.gds
} -result {1 {misplaced outp: labelled only in subcell ports_half, not in top cell ports_cell}}

test ports-1.4 {a label off the metal of its layer fails} -body {
    check_ports off_metal.gds
} -result {1 {misplaced inn: label on Metal2.text at (1, 1) is not over Metal2}}

test ports-1.5 {a label on a layer that is not a metal pin or text layer fails} -body {
    check_ports non_metal_layer.gds
} -result {1 {misplaced vssa: label on layer 63/0, which is not a metal pin or text layer}}

test ports-1.6 {a cell that is not the top cell fails} -body {
    check_ports good.gds $netlist ports_half
} -result [list 1 "cell ports_half in [file join $cases good.gds] is not a top cell"]

# INPUTS
test ports-2.1 {a missing GDS is an input error} -body {
    check_ports absent.gds
} -result [list 2 "check_ports: no GDS file [file join $cases absent.gds]"]

test ports-2.2 {a truncated GDS is an input error} -body {
    check_ports truncated.gds
} -match glob -result {2 {check_ports: cannot read GDS file *truncated.gds: Unexpected end-of-file*}}

test ports-2.3 {an empty GDS is an input error} -body {
    check_ports empty.gds
} -result [list 2 "check_ports: GDS file [file join $cases empty.gds] is empty"]

test ports-2.4 {a netlist cut off inside the cell is an input error} -body {
    check_ports good.gds [file join $root tests cases ports_garbled.spice]
} -match glob -result {2 {check_ports: *ports_garbled.spice:2: .subckt ports_cell has no .ends}}

test ports-2.5 {a netlist of binary bytes is an input error} -body {
    check_ports good.gds [write_netlist binary.spice "\x89GDS\x00\x01\xff\xfe"]
} -match glob -result {2 {check_ports: netlist *binary.spice is garbled: it holds NUL bytes}}

test ports-2.6 {a netlist without the subcircuit is an input error} -body {
    check_ports good.gds $netlist ports_other
} -match glob -result {2 {check_ports: netlist *ports_cell.spice has no subcircuit ports_other}}

test ports-2.7 {a subcircuit defined twice is an input error} -body {
    check_ports good.gds [write_netlist twice.spice ".subckt ports_cell a b\n.ends\n.subckt ports_cell a b\n.ends\n"]
} -match glob -result {2 {check_ports: *twice.spice: subcircuit ports_cell is defined 2 times, on lines 1, 3}}

test ports-2.8 {a continuation line before any statement is an input error} -body {
    check_ports good.gds [write_netlist continuation.spice "+ inp inn\n.subckt ports_cell inp inn\n.ends\n"]
} -match glob -result {2 {check_ports: *continuation.spice:1: continuation line with nothing to continue}}

test ports-2.9 {a missing netlist is an input error} -body {
    check_ports good.gds [file join $cases absent.spice]
} -match glob -result {2 {check_ports: cannot read netlist *absent.spice: No such file or directory}}

test ports-2.10 {a call without its three arguments is an input error} -body {
    check_ports {}
} -result {2 {usage: check_ports.py GDS NETLIST CELL}}

cleanupTests
