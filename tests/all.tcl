package require Tcl 8.6
package require tcltest 2

set testdir [file dirname [file normalize [info script]]]
tcltest::configure -testdir $testdir {*}$argv

array set total {passed 0 failed 0 skipped 0}

proc record {file totalCount passed skipped failed args} {
    set ::reported($file) [list $passed $failed $skipped]
}

proc refuse_exit {args} {
    error "a test file may not call exit"
}

proc run_file {file} {
    global argv total reported
    set name [file tail $file]
    set child [interp create]
    interp alias $child exit {} refuse_exit
    set failed [catch {
        $child eval [list set argv $argv]
        $child eval {package require tcltest 2}
        interp alias $child ::tcltest::ReportToParent {} record $file
        $child eval [list tcltest::configure {*}$argv]
        $child eval [list source $file]
    } message options]

    # COUNTS
    if {[info exists reported($file)]} {
        lassign $reported($file) passed failures skipped
    } elseif {[catch {$child eval {array get ::tcltest::numTests}} counts]} {
        lassign {0 0 0} passed failures skipped
    } else {
        array set numbers $counts
        lassign [list $numbers(Passed) $numbers(Failed) $numbers(Skipped)] passed failures skipped
    }
    interp delete $child

    # A file that stops with an error counts as one failed test.
    if {$failed} {
        puts "$name: error"
        puts [dict get $options -errorinfo]
        incr failures
    }
    puts "$name:\tPassed\t$passed\tSkipped\t$skipped\tFailed\t$failures"
    incr total(passed) $passed
    incr total(failed) $failures
    incr total(skipped) $skipped
}

set files [tcltest::getMatchingFiles]
if {[llength $files] == 0} {
    puts "no test file matches in $testdir"
    puts "0 passed, 1 failed"
    exit 1
}
foreach file [lsort $files] {
    run_file $file
}

# SUMMARY
set status 0
if {$total(passed) + $total(failed) == 0} {
    puts "no test ran"
    incr total(failed)
}
if {$total(skipped) > 0} {
    puts "$total(skipped) skipped"
}
if {$total(failed) > 0} {
    set status 1
}
puts "$total(passed) passed, $total(failed) failed"
exit $status
