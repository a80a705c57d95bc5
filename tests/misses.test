package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests misses]
file delete -force $scratch

# A test folder of its own with the sample cases and the given misses list.
proc suite {name misses {sample sample.test}} {
    global root scratch
    set folder [file join $scratch $name tests]
    file mkdir $folder
    file copy [file join $root tests cases misses $sample] $folder
    if {$misses ne {}} {
        set stream [open [file join $folder misses] w]
        puts -nonewline $stream $misses
        close $stream
    }
    set status [catch {exec tclsh [file join $root tests all.tcl] -testdir $folder 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [lindex [split [string trim $output] \n] end] \
        [regexp -line {^listed miss: sample-1.1, } $output] [regexp -line {passes but tests/misses lists it} $output]
}

test misses-1.0 {an unlisted failing case fails the run} -body {
    suite unlisted {}
} -result {1 {1 passed, 1 failed} 0 0}

test misses-1.1 {a listed failing case is printed and does not fail the run} -body {
    suite listed "sample-1.1 its reason\n"
} -result {0 {1 passed, 0 failed} 1 0}

test misses-1.2 {a listed case that passes fails the run} -body {
    suite stale "sample-1.0 its reason\nsample-1.1 its reason\n"
} -result {1 {1 passed, 1 failed} 1 1}

test misses-1.3 {a line without a reason stops the run} -body {
    lrange [suite garbled "sample-1.1\n"] 0 0
} -result 1

test misses-1.4 {two listed failing cases of one file are both printed and do not fail the run} -body {
    lassign [suite pair "pair-1.1 its reason\npair-1.2 its reason\n" pair.test] status last
    list $status $last
} -result {0 {1 passed, 0 failed}}

test misses-1.5 {a second run in the same folder reads only its own output} -body {
    suite again "sample-1.1 its reason\n"
    set folder [file join $scratch again tests]
    set stream [open [file join $folder sample.test] r]
    set text [read $stream]
    close $stream
    set stream [open [file join $folder sample.test] w]
    puts -nonewline $stream [string map {{-result 3} {-result 2}} $text]
    close $stream
    set status [catch {exec tclsh [file join $root tests all.tcl] -testdir $folder 2>@1} output]
    list $status [regexp -line {passes but tests/misses lists it} $output]
} -result {1 1}

cleanupTests
