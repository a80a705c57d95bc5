package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests gain]
set python [file join $root build venv bin python]
set script [file join $root tests reference gain_equations.py]

file delete -force $scratch
file mkdir $scratch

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

# Runs the reference and returns its exit status and output.
proc reference {args} {
    global python script
    set status [catch {exec $python $script {*}$args 2>@1} output options]
    if {$status} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "the reference did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# A copy of the run's log with one line changed by the map given, or dropped where it maps to {}.
proc log_case {name from to} {
    global scratch
    set lines {}
    foreach line [split [read_file [file join $scratch run run.log]] \n] {
        if {$line eq $from} {
            if {$to eq {}} {
                continue
            }
            set line $to
        }
        lappend lines $line
    }
    set path [file join $scratch cases $name.log]
    write_file $path [join $lines \n]
    return $path
}

proc log_line {pattern} {
    global scratch
    foreach line [split [read_file [file join $scratch run run.log]] \n] {
        if {[string match $pattern $line]} {
            return $line
        }
    }
    error "no line of the log matches $pattern"
}

lassign [reference --folder [file join $scratch run]] run_status run_output

# DERIVATION AND RUN
test gain-1.0 {in the paper's limit the parallel stage has twice the gain of the single stage} -body {
    list $run_status [regexp -line {^ratio in the paper's limit: 2$} $run_output] \
        [regexp -line {^single stage, paper's limit: \(g_m1 \+ g_m2\)/\(g_d3 \+ g_d4\)$} $run_output]
} -result {0 1 1}

test gain-1.1 {the derived gains lie within 10% of the simulated ones} -body {
    set rows {}
    foreach cell {gm_cell_single gm_cell} {
        regexp -line "^$cell +(\\S+) +(\\S+) +(\\S+) +(\\S+) +(\\S+)\$" $run_output -> simulated derived paper ratio
        lappend rows [expr {abs($ratio - 1) <= 0.1}]
    }
    set rows
} -result {1 1}

# THE COMPARISON
foreach {number predicted simulated verdict} {
    2.0 1.1001 1 outside
    2.1 1.0999 1 within
    2.2 0.8999 1 outside
    2.3 0.9001 1 within
    2.4 1 1.1112 outside
    2.5 1 0.9091 within
} {
    test gain-$number "a derived gain of $predicted against $simulated is $verdict" -body {
        reference --compare $predicted $simulated
    } -result [list 0 $verdict]
}

test gain-2.6 {a simulated gain that is not positive is an error} -body {
    lindex [reference --compare 1 0] 0
} -result 2

# LOGS
test gain-3.0 {a log without one device figure is an error} -body {
    reference --log [log_case missing [log_line "point gm_cell M4a gds *"] {}]
} -match glob -result {2 {*error: *no gds of M4a in gm_cell}}

test gain-3.1 {a log with a garbled figure is an error} -body {
    reference --log [log_case garbled [log_line "point gm_cell M4a gds *"] "point gm_cell M4a gds 8.1E-0x"]
} -match glob -result {2 {*error: *cannot read 'point gm_cell M4a gds 8.1E-0x'}}

test gain-3.2 {a log without a gain is an error} -body {
    reference --log [log_case no_gain [log_line "gain gm_cell_single *"] {}]
} -match glob -result {2 {*error: *no gain of gm_cell_single}}

test gain-3.3 {a simulated gain of half its value fails the comparison} -body {
    set line [log_line "gain gm_cell *"]
    set half [expr {[lindex $line 2] / 2.0}]
    lassign [reference --log [log_case halved $line "gain gm_cell $half"]] status output
    list $status [regexp -line {^error: the derived gain of gm_cell is } $output]
} -result {1 1}

test gain-3.4 {an unchanged copy of the log passes} -body {
    lindex [reference --log [log_case unchanged "no such line" {}]] 0
} -result 0

cleanupTests
