package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests lean_benches]

# HELPERS
proc read_file {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc write_file {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# Runs a deck at tt on the schematic in a folder of its own, with the kit's start-up file beside it.
proc run_deck {name text} {
    global root scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    regsub -all -line {^\.include \.\./} $text ".include $root/" text
    write_file [file join $folder $name.sp] $text
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    write_file [file join $folder .spiceinit] "[read_file $kit]\nset num_threads=1\n"
    set here [pwd]
    cd $folder
    set failed [catch {exec env PDK=ihp-sg13g2 ngspice -b $name.sp 2>@1} log]
    cd $here
    write_file [file join $folder run.log] $log
    if {$failed} {
        error "ngspice failed on $name, see [file join $folder run.log]"
    }
    return $log
}

# Figures a deck printed as "name = number"; a name printed twice or an unparsed value fails.
proc figures {log names} {
    set found {}
    foreach line [split $log \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![string is double -strict $value]} {
            error "figure $name has no number: $value"
        }
        if {[dict exists $found $name]} {
            error "figure $name printed twice"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name missing"
        }
    }
    return $found
}

# The last error line that a deck wrote to its log, which is the one it stopped on.
proc deck_error {name} {
    global scratch
    set text [read_file [file join $scratch $name run.log]]
    set lines [regexp -all -inline -line {^Error: .*$} $text]
    if {[llength $lines] == 0} {
        return "error: no error line in the log"
    }
    return "error: [string range [lindex $lines end] 7 end]"
}

# Runs a deck and returns its figures, or its first error line where ngspice failed.
proc run_figures {name text names} {
    if {[catch {run_deck $name $text} log]} {
        return [deck_error $name]
    }
    figures $log $names
}

# A filled bench with its cells, DAC and line load taken out and a stand-in put before its control
# blocks, so that the bench's own measurement runs on known values.
proc stand_in {bench lines} {
    global root
    set kept {}
    set placed 0
    foreach line [split [read_file [file join $root benches $bench.sp]] \n] {
        if {[regexp -nocase {^x} $line] || [regexp {^\.include \.\./cells/} $line]} {
            continue
        }
        if {!$placed && [regexp {^\.control} $line]} {
            lappend kept "* STAND-IN" {*}$lines
            set placed 1
        }
        lappend kept $line
    }
    if {!$placed} {
        error "benches/$bench.sp has no control block"
    }
    join $kept \n
}

proc near {measured expected tolerance} {
    expr {abs($measured - $expected) <= $tolerance}
}

# HEADROOM
# Each device of the stand-in is a kit device with its own gate and drain sources, named as in
# gm_cell, so that the bench reads the model's vds and vdss as it does on the cell. BIASES maps a
# device to its gate-source and drain-source voltages; the others sit in their intended region.
proc headroom_deck {biases {leave {}} {temperature 27}} {
    set defaults {
        xm1a {0.5 0.6} xm2a {0.5 0.6} xm3a {0.5 0.6} xm4a {0.5 0.6}
        xm1b {0.5 0.6} xm2b {0.5 0.6} xm3b {0.5 0.6} xm4b {0.5 0.6}
        xldap {0.5 0.6} xldan {0.5 0.6} xlxap {0.5 0.6} xlxan {0.5 0.6}
        xldbp {0.5 0.6} xldbn {0.5 0.6} xlxbp {0.5 0.6} xlxbn {0.5 0.6}
        xm5a {0.8 0.02} xm6a {0.8 0.02} xm5b {0.8 0.02} xm6b {0.8 0.02}
        xm8a {0.4 0.3} xm8b {0.4 0.3}
    }
    set lines [list ".temp $temperature" ".subckt stand_in" "vhigh high 0 1.2"]
    dict for {device bias} [dict merge $defaults $biases] {
        if {$device in $leave} {
            continue
        }
        lassign $bias gate drain
        if {[string match {*p} $device] || $device in {xm1a xm3a xm5a xm1b xm3b xm5b}} {
            lappend lines "vg_$device g_$device high -$gate" "vd_$device d_$device high -$drain" \
                "$device d_$device g_$device high high sg13_lv_pmos w=2u l=1u ng=1"
        } else {
            lappend lines "vg_$device g_$device 0 $gate" "vd_$device d_$device 0 $drain" \
                "$device d_$device g_$device 0 0 sg13_lv_nmos w=2u l=1u ng=1"
        }
    }
    lappend lines ".ends stand_in" "xdut stand_in" "routp outp 0 1k" "rtune vtune_n 0 1k"
    stand_in gm_headroom $lines
}

set headroom_figures {m8_margin_mv saturation_margin_mv triode_margin_mv region_margin_mv}

# The model's vds and vdss of some stand-in devices, read by a deck of their own with the same biases.
proc model_values {name biases devices {temperature 27}} {
    set text [headroom_deck $biases {} $temperature]
    set probes {}
    foreach device $devices {
        set kind [expr {[string match {*p} $device] || $device in {xm1a xm3a xm5a xm1b xm3b xm5b} ? "pmos" : "nmos"}]
        foreach quantity {vds vdss} {
            lappend probes "let ${device}_$quantity = @n.xdut.$device.nsg13_lv_$kind\[$quantity\]" \
                "echo \"${device}_$quantity = \$&${device}_$quantity\""
        }
    }
    set place [expr {[string first ".control\n" $text] + [string length ".control\n"]}]
    set text [string replace $text $place $place "op\n[join $probes \n]\nquit 0\n[string index $text $place]"]
    set names {}
    foreach device $devices {
        lappend names ${device}_vds ${device}_vdss
    }
    figures [run_deck $name $text] $names
}

# M8 margin in mV as the row defines it, from the model's values.
proc m8_margin {values device} {
    set vds [dict get $values ${device}_vds]
    set vdss [dict get $values ${device}_vdss]
    expr {1000 * ($vds - max(0.08, $vdss))}
}

# The model keeps vdss over 100 mV in weak inversion at 27 C, so the case with vdss under 80 mV
# runs in weak inversion at -100 C, where it is 66 mV.
test lean_benches-1.0 {M8 at 1 mV either side of 80 mV, with vdss under it, gives +1 and -1 mV} -body {
    set values [model_values headroom_weak {xm8a {0.1 0.081}} {xm8a} -100]
    set over [figures [run_deck headroom_over [headroom_deck {xm8a {0.1 0.081}} {} -100]] $headroom_figures]
    set under [figures [run_deck headroom_under [headroom_deck {xm8a {0.1 0.079}} {} -100]] $headroom_figures]
    list [expr {[dict get $values xm8a_vdss] < 0.079}] \
        [near [dict get $over m8_margin_mv] 1.0 0.01] [near [dict get $under m8_margin_mv] -1.0 0.01]
} -result {1 1 1}

test lean_benches-1.1 {M8 over the model's vdss: the margin is vds less vdss, 1 mV either side} -body {
    set values [model_values headroom_strong {xm8b {1.0 0.5}} {xm8b}]
    set vdss [dict get $values xm8b_vdss]
    set over [figures [run_deck headroom_strong_over [headroom_deck [list xm8b [list 1.0 [expr {$vdss + 0.001}]]]]] $headroom_figures]
    set under [figures [run_deck headroom_strong_under [headroom_deck [list xm8b [list 1.0 [expr {$vdss - 0.001}]]]]] $headroom_figures]
    list [expr {$vdss > 0.1}] [near [dict get $over m8_margin_mv] 1.0 0.05] [near [dict get $under m8_margin_mv] -1.0 0.05]
} -result {1 1 1}

test lean_benches-1.2 {the least M8 margin is taken from either half} -body {
    set biases {xm8a {0.4 0.2} xm8b {0.4 0.3}}
    set values [model_values headroom_order_values $biases {xm8a xm8b}]
    set first [figures [run_deck headroom_order_a [headroom_deck $biases]] $headroom_figures]
    set second [figures [run_deck headroom_order_b [headroom_deck {xm8a {0.4 0.3} xm8b {0.4 0.2}}]] $headroom_figures]
    list [near [dict get $first m8_margin_mv] [m8_margin $values xm8a] 0.01] \
        [near [dict get $second m8_margin_mv] [m8_margin $values xm8a] 0.01]
} -result {1 1}

# M4b is taken 1 mV into triode and M6a 1 mV into saturation, each alone and both together.
test lean_benches-1.3 {a saturated device 1 mV into triode or a tail 1 mV into saturation gives the region margin} -body {
    set values [model_values headroom_regions {xm4b {0.5 0.6} xm6a {0.8 0.02}} {xm4b xm6a}]
    set edge [dict get $values xm4b_vdss]
    set tail [dict get $values xm6a_vdss]
    set saturated [figures [run_deck headroom_triode [headroom_deck [list xm4b [list 0.5 [expr {$edge - 0.001}]]]]] $headroom_figures]
    set triode [figures [run_deck headroom_saturated [headroom_deck [list xm6a [list 0.8 [expr {$tail + 0.001}]]]]] $headroom_figures]
    set both [figures [run_deck headroom_both [headroom_deck [list xm4b [list 0.5 [expr {$edge - 0.003}]] \
        xm6a [list 0.8 [expr {$tail + 0.001}]]]]] $headroom_figures]
    list [near [dict get $saturated saturation_margin_mv] -1.0 0.05] [near [dict get $saturated region_margin_mv] -1.0 0.05] \
        [near [dict get $triode triode_margin_mv] -1.0 0.05] [near [dict get $triode region_margin_mv] -1.0 0.05] \
        [near [dict get $both region_margin_mv] -3.0 0.05]
} -result {1 1 1 1 1}

test lean_benches-1.4 {a cell without M8 of half b fails} -body {
    run_figures headroom_missing [headroom_deck {} {xm8b}] $::headroom_figures
} -match regexp -result {^error: }

# MATCHING
# Two stand-in transconductors with Gm laws of the code in uS, and their outputs and vcm held by
# sources whose voltages LEVELS gives by node; the others sit at 0.6 V.
proc matching_deck {first second levels {leave {}}} {
    set lines [list "bgm 0 outp i = ($first) * 1e-6 * v(diff)" "btwin 0 twin_outp i = ($second) * 1e-6 * v(diff)"]
    foreach node {outn twin_outn vcm} {
        if {$node in $leave} {
            continue
        }
        set level 0.6
        if {[dict exists $levels $node]} {
            set level [dict get $levels $node]
        }
        lappend lines "b_$node $node 0 v = ($level)"
    }
    lappend lines "rtune vtune_n 0 1k"
    stand_in gm_matching $lines
}

set matching_figures {target_code first_gm_us second_gm_us tracking_pct output_cm_error_mv}
set line_law {30 + 0.3 * v(code)}

test lean_benches-2.0 {tracking is the difference over the smaller Gm, with either cell the smaller} -body {
    set lower [figures [run_deck matching_second_higher [matching_deck $line_law "1.0202 * ($line_law)" {}]] $matching_figures]
    set higher [figures [run_deck matching_second_lower [matching_deck "1.0202 * ($line_law)" $line_law {}]] $matching_figures]
    list [dict get $lower target_code] [dict get $higher target_code] \
        [near [dict get $lower tracking_pct] 2.02 1e-4] [near [dict get $higher tracking_pct] 2.02 1e-4]
} -result {67 63 1 1}

test lean_benches-2.1 {two equal cells track to zero} -body {
    dict get [figures [run_deck matching_equal [matching_deck $line_law $line_law {}]] $matching_figures] tracking_pct
} -result 0

# The second cell 30.5 mV under vcm at the bottom code, then the first cell 30.5 mV over it at the top
# code with the second 20 mV under it at the bottom code.
test lean_benches-2.2 {the greatest common-mode error is taken over both cells, every code and both signs} -body {
    set under [figures [run_deck matching_second_under [matching_deck $line_law $line_law \
        {twin_outn {v(code) < 0.5 ? 0.5695 : 0.6}}]] $matching_figures]
    set over [figures [run_deck matching_first_over [matching_deck $line_law $line_law \
        {outn {v(code) > 254.5 ? 0.6305 : 0.6} twin_outn {v(code) < 0.5 ? 0.58 : 0.6}}]] $matching_figures]
    list [near [dict get $under output_cm_error_mv] 30.5 1e-3] [near [dict get $over output_cm_error_mv] 30.5 1e-3]
} -result {1 1}

test lean_benches-2.3 {vcm is the reference, 10 mV over both cells at the code nearest target} -body {
    set found [figures [run_deck matching_reference [matching_deck $line_law $line_law \
        {vcm {v(code) > 66.5 && v(code) < 67.5 ? 0.61 : 0.6}}]] $matching_figures]
    near [dict get $found output_cm_error_mv] 10.0 1e-3
} -result 1

test lean_benches-2.4 {a bench without vcm fails} -body {
    run_figures matching_missing [matching_deck $line_law $line_law {} {vcm}] $::matching_figures
} -match regexp -result {^error: }

test lean_benches-2.5 {a second cell of no Gm, or without its short, fails} -body {
    set text [matching_deck $line_law $line_law {}]
    regsub -line {^vtwin_short } $text "vother " text
    list [run_figures matching_no_gm [matching_deck $line_law {0 * v(code)} {}] $::matching_figures] \
        [run_figures matching_no_short $text $::matching_figures]
} -result {{error: the second cell gave no Gm} {error: the second cell gave no Gm}}

# THE VCM REFERENCE
# The reference is the one of lpf5, a gm_cell on the line with its four pins on vcm, so that no size
# of the cell is written twice.
test lean_benches-2.6 {the vcm reference is a gm_cell on the line with its four pins on vcm, and the deck draws no kit device} -body {
    set text [read_file [file join $root design benches gm_matching.sp]]
    list [regexp -all -line {^xreference vcm vcm vcm vcm vtune_n vdda 0 gm_cell$} $text] \
        [regexp -all -line -nocase {^x\S+ .* sg13_lv_(n|p)mos } $text]
} -result {1 0}

# CODE SCAN
# A stand-in transconductor with a Gm law of the code in uS and an offset current of 0.1 uA, which
# the two inputs of each code must cancel.
proc scan_text {law {short vshort}} {
    set text [stand_in tune_dac_code [list "bgm 0 outp i = ($law) * 1e-6 * v(diff) + 1e-7" "b_outn outn 0 v = 0.6"]]
    if {$short ne "vshort"} {
        regsub -line {^vshort } $text "$short " text
    }
    return $text
}

set scan_figures {gm_bottom_dc_us gm_top_dc_us dac_monotonic dac_max_step_pct}

# A law of 0.5% a code with one step of RATIO at code JUMP.
proc step_law {jump ratio} {
    return "30 * exp(0.005 * v(code)) * (v(code) > $jump + 0.5 ? $ratio : 1)"
}

test lean_benches-3.0 {a step 0.01% either side of 1.5% is read as such, and the offset cancels} -body {
    set over [figures [run_deck scan_over [scan_text [step_law 100 [expr {1.0151 / exp(0.005)}]]]] $scan_figures]
    set under [figures [run_deck scan_under [scan_text [step_law 100 [expr {1.0149 / exp(0.005)}]]]] $scan_figures]
    list [near [dict get $over dac_max_step_pct] 1.51 1e-3] [near [dict get $under dac_max_step_pct] 1.49 1e-3] \
        [near [dict get $over gm_bottom_dc_us] 30 1e-4] [dict get $over dac_monotonic]
} -result {1 1 1 1}

test lean_benches-3.1 {the largest step is found early or late in the range} -body {
    set early "30 * exp(0.005 * v(code)) * (v(code) > 3.5 ? 1.012 : 1) * (v(code) > 250.5 ? 1.008 : 1)"
    set late "30 * exp(0.005 * v(code)) * (v(code) > 3.5 ? 1.008 : 1) * (v(code) > 250.5 ? 1.012 : 1)"
    set first [figures [run_deck scan_early [scan_text $early]] $scan_figures]
    set second [figures [run_deck scan_late [scan_text $late]] $scan_figures]
    set expected [expr {100 * (1.012 * exp(0.005) - 1)}]
    list [near [dict get $first dac_max_step_pct] $expected 1e-3] [near [dict get $second dac_max_step_pct] $expected 1e-3]
} -result {1 1}

test lean_benches-3.2 {a code whose Gm falls 0.1% under the one before is not monotonic} -body {
    set law "30 * exp(0.005 * v(code)) * (v(code) > 199.5 && v(code) < 200.5 ? 0.999 / exp(0.005) : 1)"
    set found [figures [run_deck scan_dip [scan_text $law]] $scan_figures]
    list [dict get $found dac_monotonic] [near [dict get $found dac_max_step_pct] [expr {100 * (exp(0.01) / 0.999 - 1)}] 1e-3]
} -result {0 1}

test lean_benches-3.3 {a scan without the short's current fails} -body {
    run_figures scan_missing [scan_text [step_law 100 1] vother] $::scan_figures
} -match regexp -result {^error: }

# SETTLING
# A stand-in whose Gm in uS rises with a lagged copy of the code by LOW a code under 127.5, by
# MIDDLE a code from there to 199.5 and by HIGH a code over it. The lag is a first-order one of
# time constant TAU, so that the error at the end of settling is known.
proc settling_deck {low middle high tau step_code {base 50}} {
    set gm "$base + $low * min(v(lag), 127.5) + $middle * max(min(v(lag), 199.5) - 127.5, 0) + $high * max(v(lag) - 199.5, 0)"
    set lines [list "b_lag_source lag_source 0 v = v(code)" "rlag lag_source lag 1k" "clag lag 0 [expr {$tau / 1e3}]" \
        "bgm 0 outp i = ($gm) * 1e-6 * v(diff)" "b_outn outn 0 v = 0.6" "rtune vtune_n 0 1k"]
    set text [stand_in tune_dac_settling $lines]
    regsub -line {^\.param step_code=.*$} $text ".param step_code=$step_code" text
    return $text
}

set settling_figures {settling_error_pct settling_time_us}

# Error at 7 us after a change of one code, of Gm step over Gm at the new code, with time constant TAU.
proc lag_error {step gm tau} {
    expr {100 * $step / $gm * exp(-7e-6 / $tau)}
}

# The worst change is from code 128 to 127, a step of 0.5 uS under 113.5 uS, and tau brings its
# error to 0.1% at 7 us.
test lean_benches-4.0 {an error 2% either side of 0.1% at the end of settling is read as such} -body {
    set tau [expr {7e-6 / log(100 * 0.5 / 113.5 / 0.1)}]
    set over [figures [run_deck settling_over [settling_deck 0.5 0.01 0.01 [expr {$tau * 1.02}] 200]] $settling_figures]
    set under [figures [run_deck settling_under [settling_deck 0.5 0.01 0.01 [expr {$tau / 1.02}] 200]] $settling_figures]
    list [expr {[dict get $over settling_error_pct] > 0.1}] [expr {[dict get $under settling_error_pct] < 0.1}] \
        [near [dict get $over settling_error_pct] [lag_error 0.5 113.5 [expr {$tau * 1.02}]] 2e-3] \
        [expr {[dict get $over settling_time_us] > 7}] [expr {[dict get $under settling_time_us] < 7}]
} -result {1 1 1 1 1}

# With the middle slope ten times the others, the carry's error is the worst; with the high slope
# ten times the others, the error of the step from 201 to 200 is.
test lean_benches-4.1 {the worst error is taken from the carry or from the one-step change} -body {
    set tau 3e-6
    set carry [figures [run_deck settling_carry [settling_deck 0.05 0.5 0.05 $tau 200]] $settling_figures]
    set step [figures [run_deck settling_step [settling_deck 0.05 0.05 0.5 $tau 200]] $settling_figures]
    set carry_expected [lag_error 0.5 [expr {50 + 0.05 * 127.5 + 0.5 * 0.5}] $tau]
    set step_expected [lag_error 0.5 [expr {50 + 0.05 * 127.5 + 0.05 * 72 + 0.5 * 0.5}] $tau]
    list [near [dict get $carry settling_error_pct] $carry_expected [expr {$carry_expected * 0.01}]] \
        [near [dict get $step settling_error_pct] $step_expected [expr {$step_expected * 0.01}]]
} -result {1 1}

test lean_benches-4.2 {Gm still outside the band at the end of the window fails} -body {
    run_figures settling_slow [settling_deck 0.5 0.5 0.5 100e-6 200] $::settling_figures
} -result {error: Gm after the change from code 127 to 128 is outside the band at the end of the window}

test lean_benches-4.3 {a replica of no output current fails} -body {
    run_figures settling_no_gm [settling_deck 0 0 0 0.5e-6 200 0] $::settling_figures
} -result {error: the replica gave no output current at the new code}

test lean_benches-4.4 {a replica without its short fails} -body {
    set text [settling_deck 0.5 0.5 0.5 0.5e-6 200]
    regsub -line {^vshort } $text "vother " text
    run_figures settling_missing $text $::settling_figures
} -match regexp -result {^error: }

cleanupTests
