package require Tcl 8.6
package require tcltest 2

set testdir [file dirname [file normalize [info script]]]
tcltest::configure -testdir $testdir {*}$argv
set testdir [tcltest::configure -testdir]

array set total {passed 0 failed 0 skipped 0 missed 0}

proc record {file totalCount passed skipped failed args} {
    set ::reported($file) [list $passed $failed $skipped]
}

proc refuse_exit {args} {
    error "a test file may not call exit"
}

# LISTED MISSES
# tests/misses names the cases that fail and stay in, one per line with its reason. A listed case
# that fails is printed and does not fail the run, and one that passes fails it, so the list cannot
# go stale.
proc read_misses {path} {
    set misses {}
    if {![file exists $path]} {
        return $misses
    }
    set stream [open $path r]
    set number 0
    foreach line [split [read $stream] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> case reason]} {
            close $stream
            error "$path line $number: expected a case name and its reason"
        }
        dict set misses $case $reason
    }
    close $stream
    return $misses
}

proc run_file {file} {
    global argv total reported misses testdir
    set name [file tail $file]
    set child [interp create]
    interp alias $child exit {} refuse_exit
    set output [file join [file dirname $testdir] build tests output [file tail $testdir] $name.out]
    file mkdir [file dirname $output]
    # tcltest appends to its output file, so a run starts from an empty one.
    file delete $output
    set failed [catch {
        $child eval [list set argv $argv]
        $child eval {package require tcltest 2}
        interp alias $child ::tcltest::ReportToParent {} record $file
        $child eval [list tcltest::configure {*}$argv -outfile $output]
        $child eval {tcltest::configure -verbose [concat [tcltest::configure -verbose] pass]}
        $child eval [list source $file]
    } message options]
    catch {$child eval {tcltest::outputChannel}} channel
    catch {$child eval [list close $channel]}
    set text {}
    if {[file exists $output]} {
        set stream [open $output r]
        set text [read $stream]
        close $stream
        puts -nonewline [regsub -all -line {^\+\+\+\+ \S+ PASSED\n} $text {}]
    }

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
    # MISSES OF THIS FILE
    set failing [lsort -unique [lmap {whole case} [regexp -all -inline -line {^==== (\S+) FAILED$} $text] {set case}]]
    dict for {case reason} $misses {
        if {![string match "[file rootname $name]-*" $case]} {
            continue
        }
        if {$case in $failing} {
            puts "listed miss: $case, $reason"
            incr failures -1
            incr total(missed)
        } elseif {[regexp -line "^\\+\\+\\+\\+ [string map {. \\.} $case] PASSED$" $text]} {
            puts "$case passes but tests/misses lists it"
            incr failures
        }
    }
    puts "$name:\tPassed\t$passed\tSkipped\t$skipped\tFailed\t$failures"
    incr total(passed) $passed
    incr total(failed) $failures
    incr total(skipped) $skipped
}

set misses [read_misses [file join $testdir misses]]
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
if {$total(missed) > 0} {
    puts "$total(missed) listed misses, in tests/misses"
}
if {$total(failed) > 0} {
    set status 1
}
puts "$total(passed) passed, $total(failed) failed"
exit $status
