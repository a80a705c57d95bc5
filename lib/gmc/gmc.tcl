package require Tcl 8.6

namespace eval ::gmc {
    variable library [file dirname [file normalize [info script]]]
}
foreach part {poly fixed elliptic measure ladder spec gyrator deck lock gmid netlist benches lpf5 compensation measured} {
    source [file join $::gmc::library $part.tcl]
}

# SYNTHESIS
proc ::gmc::synthesis {spec} {
    set order [dict get $spec order]
    set ratio [::gmc::spec::stopband_ratio $spec]
    set band [::gmc::spec::band $spec]
    set lossless [::gmc::ladder::predistort $order [dict get $spec ripple_db] $ratio 0.0 $band]
    set design [::gmc::ladder::predistort $order [dict get $spec ripple_db] $ratio [dict get $spec node_loss] $band]
    dict create lossless $lossless design $design \
        lossless_figures [predicted $spec [dict get $lossless elements] 0.0] \
        figures [predicted $spec [dict get $design elements] [dict get $spec node_loss]]
}

# Edge, ripple and stopband of the ladder with a loss, in the specification's terms.
proc ::gmc::predicted {spec elements loss} {
    set edge [dict get $spec ripple_edge_hz]
    lassign [::gmc::spec::band $spec] from to ceiling
    lassign [::gmc::ladder::figures $elements $loss [list $from $to $ceiling]] edge_ratio ripple
    set omegas {}
    for {set i 0} {$i <= 1500} {incr i} {
        lappend omegas [expr {$from + ($ceiling - $from) * $i / 1500.0}]
    }
    set peak -Inf
    foreach h [::gmc::ladder::response $elements $loss $omegas] {
        set peak [expr {max($peak, [::gmc::ladder::decibel $h])}]
    }
    set low [expr {[dict get $spec stopband_from_hz] / $edge}]
    set high [expr {[dict get $spec stopband_to_hz] / $edge}]
    set omegas {}
    for {set i 0} {$i <= 3000} {incr i} {
        lappend omegas [expr {$low * pow($high / $low, $i / 3000.0)}]
    }
    set gains [lmap h [::gmc::ladder::response $elements $loss $omegas] {::gmc::ladder::decibel $h}]
    dict create edge_hz [expr {$edge_ratio * $edge}] ripple_db $ripple \
        stopband_db [::gmc::measure::stopband $omegas $gains $low $high $peak]
}

# TABLES
proc ::gmc::ladder_table {spec source result} {
    set design [dict get $result design]
    set prototype [dict get $design prototype]
    set gm [dict get $spec gm_s]
    set unit [::gmc::gyrator::unit $spec]
    set edge [dict get $spec ripple_edge_hz]
    set text "# Written by gmc ladder from $source. Do not edit.\n"
    append text [row order [dict get $spec order]]
    append text [row ripple_db [dict get $spec ripple_db]]
    append text [row stopband_ratio [format %.6f [::gmc::spec::stopband_ratio $spec]]]
    append text [row ripple_edge_hz [dict get $spec ripple_edge_hz]]
    append text [row node_loss [dict get $spec node_loss]]
    append text "\n# PREDISTORTED PROTOTYPE\n"
    append text [row design_ripple_db [format %.6f [dict get $design design_ripple_db]]]
    append text [row design_stopband_ratio [format %.6f [dict get $design stopband_ratio]]]
    append text [row frequency_scale [format %.6f [dict get $design scale]]]
    append text [row design_stopband_db [format %.3f [dict get $prototype attenuation_db]]]
    append text [row transmission_zeros_hz [lmap w [dict get $prototype transmission_zeros] {
        format %.6g [expr {$w * [dict get $design scale] * $edge}]
    }]]
    append text [row tank_zeros_hz [lmap {name product} [::gmc::ladder::tank_products [dict get $design elements]] {
        format %.6g [expr {$edge / sqrt($product)}]
    }]]
    append text [row poles_normalised [lmap p [dict get $prototype poles] {
        format %.6f%+.6fj {*}[lmap x $p {expr {$x * [dict get $design scale]}}]
    }]]
    append text "\n# ELEMENTS\n"
    append text [format "%-8s %12s %14s\n" element normalised value]
    dict for {name value} [dict get $design elements] {
        if {[string index $name 0] eq "L"} {
            set real [format "%.6g H" [expr {$value * $unit / $gm / $gm}]]
        } else {
            set real [format "%.6g F" [expr {$value * $unit}]]
        }
        append text [format "%-8s %12.6f %14s\n" $name $value $real]
    }
    append text [format "%-8s %12.6f %14s\n" R 1.0 [format "%.6g ohm" [expr {1.0 / $gm}]]]
    append text "\n# PREDICTED WITH THE NODE LOSS\n"
    foreach {key figure} [dict get $result figures] {
        append text [row $key [format %.6g $figure]]
    }
    return $text
}

proc ::gmc::gyrator_table {spec source result} {
    set elements [dict get $result design elements]
    set unit [::gmc::gyrator::unit $spec]
    set text "# Written by gmc gyrator from $source. Do not edit.\n"
    append text [row gm_s [dict get $spec gm_s]]
    append text [row unit_capacitance_f [format %.6g $unit]]
    append text [row node_loss [dict get $spec node_loss]]
    append text [row transconductors [llength [::gmc::gyrator::cells $elements]]]
    append text "\n# GROUNDED PAIRS, PER SIDE TO VSSA\n"
    append text [format "%-6s %10s %7s %8s %12s %12s %12s\n" node normalised inputs outputs capacitance parasitic mim]
    foreach entry [::gmc::gyrator::table $spec $elements] {
        dict with entry {
            append text [format "%-6s %10.6f %7d %8d %12.6g %12.6g %12.6g\n" \
                $node $value $inputs $outputs $per_side $parasitic $mim]
        }
    }
    append text "\n# FLOATING PAIRS, PER SIDE\n"
    append text [format "%-6s %-6s %-6s %10s %12s\n" element from to normalised capacitance]
    foreach bridge [::gmc::gyrator::bridges $elements] {
        lassign $bridge name left right value
        append text [format "%-6s %-6s %-6s %10.6f %12.6g\n" $name $left $right $value [expr {2.0 * $value * $unit}]]
    }
    append text "\n# TRANSCONDUCTORS, INVERTING; SIGN + HAS ITS INPUTS CROSSED\n"
    append text [format "%-16s %-6s %-6s %s\n" cell from to sign]
    foreach cell [::gmc::gyrator::cells $elements] {
        append text [format "%-16s %-6s %-6s %s\n" {*}$cell]
    }
    append text "\n# REPLICA\n"
    dict for {key value} [::gmc::gyrator::replica $spec] {
        append text [row $key [format %.6g $value]]
    }
    return $text
}

proc ::gmc::row {key value} {
    format "%-24s %s\n" $key $value
}

# COMMANDS
proc ::gmc::usage {} {
    return "usage: gmc ladder SPEC ?-out FOLDER?\n       gmc gyrator SPEC ?-out FOLDER?\n       gmc gmid CORNER ?-kit KIT? ?-lengths LIST? ?-out FOLDER?\n       gmc netlist CELLSPEC ?-tables FOLDER? ?-out FOLDER? ?-benches FOLDER? ?-templates FOLDER?\n       gmc netlist FILTERSPEC ?-characterisation FILE? ?-out FOLDER? ?-compensation FOLDER?\n       gmc compensation FILTERSPEC ?-characterisation FILE? ?-out FOLDER?\n       gmc characterise CORNER ?-cell CELLSPEC? ?-netlist FILE? ?-out FOLDER?\n       gmc simulate DECK -out FOLDER"
}

proc ::gmc::main {arguments} {
    if {[catch {run {*}$arguments} message]} {
        puts stderr "gmc: $message"
        return 1
    }
    return 0
}

proc ::gmc::run {{command {}} args} {
    switch -- $command {
        ladder - gyrator {
            lassign [options $args] source folder
            set spec [::gmc::spec::read $source]
            set result [synthesis $spec]
            if {$command eq "ladder"} {
                set files [dict create ladder.txt [ladder_table $spec $source $result] \
                    ladder.sp [::gmc::deck::ladder $spec $source [dict get $result design elements]]]
            } else {
                set files [dict create gyrator.txt [gyrator_table $spec $source $result] \
                    gyrator.sp [::gmc::deck::gyrator $spec $source [dict get $result design elements]]]
            }
            # Everything is made before anything is written, so an error leaves no file behind.
            file mkdir $folder
            dict for {name text} $files {
                set stream [open [file join $folder $name] w]
                puts -nonewline $stream $text
                close $stream
            }
            puts -nonewline [lindex [dict values $files] 0]
        }
        gmid {
            set options [dict create -kit {} -lengths {} -out [file join build gmid] -lock [lock_path]]
            set corner [lindex $args 0]
            set options [arguments $options $args]
            set lock [::gmc::lock::read [dict get $options -lock]]
            set kit [dict get $options -kit]
            if {$kit eq {}} {
                set kit [dict get $lock kit]
            }
            foreach path [::gmc::gmid::sweep $lock $corner $kit [dict get $options -lengths] [dict get $options -out]] {
                puts "gmid: wrote $path"
            }
        }
        characterise {
            set options [dict create -cell [file join design gm_cell.tcl] -netlist [file join cells gm_cell.spice] \
                -out [file join build gmc gm_cell] -lock [lock_path]]
            set corner [lindex $args 0]
            set options [arguments $options $args]
            set design [::gmc::netlist::read [dict get $options -cell]]
            puts "characterise: wrote [::gmc::lpf5::characterise [dict get $options -netlist] $design \
                [::gmc::lock::read [dict get $options -lock]] $corner [dict get $options -out]]"
        }
        netlist {
            set source [lindex $args 0]
            if {[::gmc::lpf5::is_filter $source]} {
                set options [dict create -characterisation [file join build gmc gm_cell tt.txt] -out cells \
                    -compensation [file join build gmc lpf5 compensation]]
                set options [arguments $options $args]
                set text [::gmc::lpf5::write $source [dict get $options -characterisation] \
                    [dict get $options -compensation]]
                file mkdir [dict get $options -out]
                set stream [open [file join [dict get $options -out] lpf5.spice] w]
                puts -nonewline $stream $text
                close $stream
                puts "netlist: wrote [file join [dict get $options -out] lpf5.spice]"
                return
            }
            set options [dict create -tables [file join build gmid] -out cells -benches benches \
                -templates [file join design benches] -report [file join build gmc gm_cell] -lock [lock_path]]
            set options [arguments $options $args]
            set design [::gmc::netlist::read $source]
            set benches [::gmc::benches::decks $design $source [dict get $options -templates]]
            set lock [::gmc::lock::read [dict get $options -lock]]
            ::gmc::lock::kit $lock [dict get $lock kit]
            set tables {}
            foreach corner {slow fast} {
                dict set tables $corner [::gmc::netlist::tables [dict get $options -tables] $corner $lock]
            }
            lassign [::gmc::netlist::size $design [dict get $tables slow] [dict get $tables fast]] sizes chosen
            set estimates {}
            dict for {corner table} $tables {
                dict set estimates $corner [::gmc::netlist::estimator $design $sizes $table]
            }
            set cells [::gmc::netlist::cells $design $sizes $source]
            lassign [::gmc::netlist::limits $design $estimates $cells [::gmc::netlist::codes $sizes]] report missed
            set missed [concat $chosen $missed]
            if {[::gmc::netlist::dac_ports $sizes] ne $::gmc::netlist::code_ports} {
                lappend missed "the DAC has the code pins [::gmc::netlist::dac_ports $sizes], the benches and the filter\
                    carry $::gmc::netlist::code_ports"
            }
            if {[llength $missed]} {
                error "the sizing misses its limits:\n[join $missed \n]"
            }
            set report [dict merge [::gmc::netlist::size_report $sizes] $report]
            dict set benches line_load.inc [::gmc::netlist::line_load $sizes $source]
            # Everything is made before anything is written, so an error leaves no file behind.
            file mkdir [dict get $options -out] [dict get $options -benches] [dict get $options -report]
            foreach {folder files} [list [dict get $options -out] $cells [dict get $options -benches] $benches] {
                dict for {name text} $files {
                    set stream [open [file join $folder $name] w]
                    puts -nonewline $stream $text
                    close $stream
                }
            }
            set text [::gmc::netlist::report_text $source $report]
            set stream [open [file join [dict get $options -report] sizing.txt] w]
            puts -nonewline $stream $text
            close $stream
            puts -nonewline $text
        }
        compensation {
            set options [dict create -characterisation [file join build gmc gm_cell tt.txt] \
                -out [file join build gmc lpf5]]
            set source [lindex $args 0]
            set options [arguments $options $args]
            set characterisation [dict get $options -characterisation]
            lassign [::gmc::lpf5::specification $source $characterisation] spec figures
            set comparison [::gmc::compensation::compare $spec [dict get [::gmc::synthesis $spec] design elements] \
                [::gmc::lpf5::corners $characterisation $figures]]
            set text "# Written by gmc compensation from $source and the characterisations beside\
                [dict get $options -characterisation]. Do not edit.\n"
            append text [row node_loss [dict get $spec node_loss]]
            append text [row excess_delay_s [dict get $spec excess_delay_s]]
            append text [row fit_stopband_db [dict get $spec fit_stopband_db]]
            append text "\n# MEASURED FILTER AT ITS WORST CORNER, EDGE AT THE LOSSLESS DESIGN'S\n"
            append text [format "%-8s %10s %12s\n" remedy ripple_db stopband_db]
            foreach remedy {none lead fitted} {
                append text [format "%-8s %10.4f %12.3f\n" $remedy {*}[dict get $comparison $remedy]]
            }
            append text "\n# FITTED NODE LOSS\n"
            append text [format "%-8s %10s %12s\n" loss ripple_db stopband_db]
            foreach entry [dict get $comparison scan] {
                append text [format "%-8s %10.4f %12.3f\n" {*}$entry]
            }
            append text "\n[row fitted_loss [dict get $comparison fitted_loss]]"
            append text [row better [::gmc::compensation::better $spec $comparison]]
            file mkdir [dict get $options -out]
            set stream [open [file join [dict get $options -out] compensation.txt] w]
            puts -nonewline $stream $text
            close $stream
            puts -nonewline $text
        }
        simulate {
            set deck [lindex $args 0]
            if {[llength $args] != 3 || [lindex $args 1] ne "-out"} {
                error [usage]
            }
            if {![file isfile $deck]} {
                error "deck $deck does not exist"
            }
            puts [::gmc::deck::simulate $deck [lindex $args 2]]
        }
        default {
            error [usage]
        }
    }
}

# Options after one leading argument, each known to the defaults given.
proc ::gmc::arguments {options arguments} {
    if {[llength $arguments] % 2 != 1 || [string match -* [lindex $arguments 0]]} {
        error [usage]
    }
    foreach {key value} [lrange $arguments 1 end] {
        if {![dict exists $options $key]} {
            error [usage]
        }
        dict set options $key $value
    }
    return $options
}

# The copy of the locked limits in the repository that holds this library.
proc ::gmc::lock_path {} {
    file join [file dirname [file dirname $::gmc::library]] signoff rx_filter.limits.toml
}

proc ::gmc::options {arguments} {
    if {[llength $arguments] ni {1 3} || ([llength $arguments] == 3 && [lindex $arguments 1] ne "-out")} {
        error [usage]
    }
    set source [lindex $arguments 0]
    if {[llength $arguments] == 3} {
        set folder [lindex $arguments 2]
    } else {
        set folder [file join build gmc [file rootname [file tail $source]]]
    }
    list $source $folder
}

package provide gmc 0.1
