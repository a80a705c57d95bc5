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
test cells-1.1 {every device of the cells keeps its fingers at or under the largest finger and on the 10 nm grid} -body {
    regexp -line {^max_finger (\S+)$} [read_file [file join $root design gm_cell.tcl]] -> largest
    set wrong {}
    foreach name {gm_cell gm_cell_single tune_dac} {
        foreach line [split [read_file [file join $root cells $name.spice]] \n] {
            if {![regexp {^X(\S+) .* w=([0-9.]+)u l=[0-9.]+u ng=([0-9]+)$} $line -> device width fingers]} {
                continue
            }
            set finger [expr {$width / $fingers}]
            if {$finger > $largest + 1e-9 || abs($finger * 100 - round($finger * 100)) > 1e-6} {
                lappend wrong $name.$device
            }
        }
    }
    list $largest $wrong
} -result {5.5 {}}

test cells-1.2 {no instance of the cells carries m=} -body {
    set text {}
    foreach name {gm_cell gm_cell_single tune_dac} {
        append text [read_file [file join $root cells $name.spice]]
    }
    regexp -all {\sm=} $text
} -result 0

cleanupTests
