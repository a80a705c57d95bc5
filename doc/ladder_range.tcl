set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gmc

# SCAN
# Thirteen ripples and 41 stopband ratios, each spaced evenly in log over the range, at every
# odd order, skipping specifications past 100 dB.
set count 0
set refused {}
set slowest 0
foreach order {3 5 7 9 11} {
    for {set i 0} {$i <= 12} {incr i} {
        set ripple [expr {0.01 * pow(100.0, $i / 12.0)}]
        for {set j 0} {$j <= 40} {incr j} {
            set ratio [expr {1.05 * pow(3.0 / 1.05, $j / 40.0)}]
            set prototype [::gmc::elliptic::prototype $order $ripple [expr {1.0 / $ratio}]]
            if {[dict get $prototype attenuation_db] > 100.0} {
                break
            }
            incr count
            set start [clock microseconds]
            if {[catch {::gmc::ladder::synthesise $prototype}]} {
                lappend refused [list $order $ripple $ratio]
            }
            set slowest [expr {max($slowest, [clock microseconds] - $start)}]
        }
    }
}
puts "$count specifications, [llength $refused] refused, slowest synthesis [expr {$slowest / 1000}] ms"

# REFUSED REGION
# For each order and ripple with a refused point, the least ratio that is realised, by bisection.
proc realised {order ripple ratio} {
    expr {![catch {::gmc::ladder::synthesise [::gmc::elliptic::prototype $order $ripple [expr {1.0 / $ratio}]]}]}
}
foreach pair [lsort -unique [lmap point $refused {lrange $point 0 1}]] {
    lassign $pair order ripple
    set low 1.05
    set high 3.0
    for {set step 0} {$step < 30} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[realised $order $ripple $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    puts [format "order %2d  ripple %.4f dB  realised from %.4f" $order $ripple $high]
}
