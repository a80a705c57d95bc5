package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc read_file {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# GENERATED NETLISTS
test cells-1.1 {every tail segment and switch keeps its fingers at or under 5 um} -body {
    set wide {}
    foreach line [split [read_file [file join $root cells gm_cell.spice]] \n] {
        if {![regexp {^X([TS][PN]\S*) .* w=([0-9.]+)u l=[0-9.]+u ng=([0-9]+)$} $line -> name width fingers]} {
            continue
        }
        if {$width / $fingers > 5.0 + 1e-9} {
            lappend wide $name
        }
    }
    set wide
} -result {}

test cells-1.2 {no instance of the cells carries m=} -body {
    regexp -all {\sm=} [read_file [file join $root cells gm_cell.spice]][read_file [file join $root cells gm_cell_single.spice]]
} -result 0

# BUILT LAYOUTS
foreach {name count} {gm_cell 13 gm_cell_single 12} {
    test cells-2.$name "the built $name layout labels every port on metal in its top cell" -body {
        exec make -s -C $root build/gds/$name.gds 2>@1
        exec $::env(PYTHON_EXE) [file join $root layout check_ports.py] \
            [file join $root build gds $name.gds] [file join $root cells $name.spice] $name
    } -result "$name: all $count ports labelled on metal"
}

cleanupTests
