package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests benches]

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

proc within {measured expected percent} {
    if {$expected == 0} {
        error "no expected value"
    }
    expr {abs($measured - $expected) <= abs($expected) * $percent / 100.0}
}

# FIGURE PARSER
test benches-1.0 {figures reads the names it is asked for} -body {
    figures "gm_us = 49.7\nother = 3\ntarget_code = 58" {gm_us target_code}
} -result {gm_us 49.7 target_code 58}

test benches-1.1 {a missing figure fails} -body {
    figures "gm_us = 49.7" {gm_us target_code}
} -returnCodes error -result {figure target_code missing}

test benches-1.2 {a garbled figure fails} -body {
    figures "gm_us = 49.7x\ntarget_code = 58" {gm_us target_code}
} -returnCodes error -result {figure gm_us has no number: 49.7x}

test benches-1.3 {a figure printed twice fails} -body {
    figures "gm_us = 49.7\ngm_us = 50.1\ntarget_code = 58" {gm_us target_code}
} -returnCodes error -result {figure gm_us printed twice}

test benches-1.4 {the tolerance holds just inside and fails just outside, in both senses} -body {
    list [within 104.9 100 5] [within 105.1 100 5] [within 95.1 100 5] [within 94.9 100 5]
} -result {1 0 1 0}

# BROKEN CELL
test benches-1.5 {a bench on a garbled cell netlist gives no figure} -body {
    set text [read_file [file join $root benches gm_small_signal.sp]]
    regsub -line {^\.include \.\./cells/gm_cell\.spice$} $text ".include [file join $root tests cases garbled_cell.spice]" text
    set failed [catch {figures [run_deck garbled $text] {psrr_db}} message]
    list $failed [regexp {ngspice failed|figure psrr_db missing} $message]
} -result {1 1}

# HAND CHECK OF GM
# Gm of the two mirrored halves is the mean gm of the output inverter's devices, M3a and M4a, when the
# tail nodes are a virtual ground. A factor of 2 or a swapped device would move it far past 5%.
test benches-2.0 {Gm of gm_small_signal at its target code equals the op-point gm of the output inverter} -body {
    set bench [figures [run_deck gm_small_signal [read_file [file join $root benches gm_small_signal.sp]]] {target_code gm_us}]
    set code [dict get $bench target_code]
    set bits {}
    foreach weight {128 64 32 16 8 4 2 1} {
        lappend bits [expr {($code & $weight) ? 1.2 : 0}]
    }
    set text "* op-point gm of the output inverter
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/gm_cell.spice
.include ../cells/tune_dac.spice
vdd vdda 0 1.2
"
    foreach bit {coarse1 coarse0 fine5 fine4 fine3 fine2 fine1 fine0} value $bits {
        append text "v$bit $bit 0 $value\n"
    }
    append text {xdac coarse1 coarse0 fine5 fine4 fine3 fine2 fine1 fine0 vtune_n vdda 0 tune_dac
ecommonp common half outp 0 0.5
ecommonn half 0 outn 0 0.5
vinp inp common 0
vinn inn common 0
xdut inp inn outp outn vtune_n vdda 0 gm_cell
vshort outp outn 0
.control
op
let gm_pmos = @n.xdut.xm3a.nsg13_lv_pmos[gm] * 1e6
let gm_nmos = @n.xdut.xm4a.nsg13_lv_nmos[gm] * 1e6
echo "gm_pmos = $&gm_pmos"
echo "gm_nmos = $&gm_nmos"
.endc
.end
}
    set op [figures [run_deck gm_op $text] {gm_pmos gm_nmos}]
    set hand [expr {([dict get $op gm_pmos] + [dict get $op gm_nmos]) / 2.0}]
    within [dict get $bench gm_us] $hand 5
} -result 1

# CODE SEARCH
# A stand-in transconductor whose Gm in uS is LAW of the code drives the short, so that the search
# of benches/code_search.inc runs on known values without a cell.
proc search_deck {law target {short vshort}} {
    return "* code search on a stand-in
vcode code 0 0
vdiff diff 0 dc 0 ac 1
bgm 0 outp i = ($law) * 1e-6 * v(diff)
$short outp 0 0
.control
let target = $target
let search_ports = 0
.endc
.include ../benches/code_search.inc
.control
echo \"target_code = \$&target_code\"
echo \"target_gm = \$&target_gm\"
echo \"trials = \$&search_trials\"
.endc
.end
"
}

# The search's error line in the log of a deck that ngspice failed.
proc search_error {name} {
    global scratch
    set text [read_file [file join $scratch $name run.log]]
    if {[regexp -line {^Error: (the .*)$} $text -> line]} {
        return "error: $line"
    }
    return "error: no search error in the log"
}

# Runs a search deck and returns the code, or the search's error line where ngspice failed.
proc search {name law target {short vshort}} {
    if {[catch {run_deck $name [search_deck $law $target $short]} log]} {
        return [search_error $name]
    }
    return [dict get [figures $log {target_code target_gm trials}] target_code]
}

# Both end codes of this law read back exactly through the AC analysis, so a target equal to
# either one is not lost to rounding.
set linear {10.5 + 0.5 * v(code)}

# The same stand-in with ports for the S-parameter trials: 0.2 uS across the short and 3 nS from
# the supply port into it. ports lists the ports that the deck has.
proc port_deck {law target ports} {
    set text "* code search with ports on a stand-in\nvcode code 0 0\n"
    append text "vdiff diff 0 dc 0 ac 1 portnum 1 z0 0.01\n"
    append text "bgm 0 outp i = ($law) * 1e-6 * v(diff)\n"
    if {2 in $ports} {
        append text "rout outp 0 5meg\nvshort outp 0 0 portnum 2 z0 0.01\n"
    } else {
        append text "rout outp 0 5meg\nvshort outp 0 0\n"
    }
    if {3 in $ports} {
        append text "vsupply supply 0 dc 0 portnum 3 z0 0.01\nrsupply supply 0 1k\ngsupply 0 outp supply 0 3n\n"
    }
    append text ".control\nlet target = $target\nlet search_ports = 1\n.endc\n"
    append text ".include ../benches/code_search.inc\n.control\n"
    foreach name {target_code target_gm target_output target_supply search_trials} {
        append text "echo \"$name = \$&$name\"\n"
    }
    append text ".endc\n.end\n"
}

proc port_search {name law target ports} {
    if {[catch {run_deck $name [port_deck $law $target $ports]} log]} {
        return [search_error $name]
    }
    figures $log {target_code target_gm target_output target_supply search_trials}
}

test benches-3.0 {a target exactly on a code's Gm gives that code} -body {
    search boundary $linear 30
} -result 39

test benches-3.1 {between two codes the search picks the nearer, lower one} -body {
    search nearer_lower $linear 30.2
} -result 39

test benches-3.2 {between two codes the search picks the nearer, upper one} -body {
    search nearer_upper $linear 30.3
} -result 40

test benches-3.3 {a target on Gm of either end code gives that end} -body {
    list [search bottom_end $linear 10.5] [search top_end $linear 138]
} -result {0 255}

test benches-3.4 {a target just under Gm at code 0 exhausts the range} -body {
    search past_bottom $linear 10.49
} -result {error: the target lies under Gm at code 0, so the code range is exhausted}

test benches-3.5 {a target just over Gm at code 255 exhausts the range} -body {
    search past_top $linear 138.01
} -result {error: the target lies over Gm at code 255, so the code range is exhausted}

test benches-3.6 {an AC result without the short's current fails} -body {
    search missing_short $linear 30 vother
} -result {error: the small-signal analysis at code 104 gave no Gm}

test benches-3.7 {an AC result of zero Gm fails} -body {
    search zero_gm {0 * v(code)} 30
} -result {error: the small-signal analysis at code 104 gave no Gm}

test benches-3.10 {an AC result whose Gm is not a number fails} -body {
    search garbled_gm {(10.5 + 0.5 * v(code)) / (v(code) - 104)} 30
} -result {error: the small-signal analysis at code 104 gave no Gm}

test benches-3.11 {S-parameter trials find the code of AC trials and keep the short's and the supply's figures} -body {
    set ports [port_search ports $linear 30.2 {2 3}]
    set ac [run_deck ports_ac [search_deck $linear 30.2]]
    set ac [figures $ac {target_code target_gm trials}]
    list [dict get $ports target_code] [expr {[dict get $ports search_trials] == [dict get $ac trials]}] \
        [expr {abs([dict get $ports target_gm] / [dict get $ac target_gm] - 1) < 1e-6}] \
        [expr {abs([dict get $ports target_output] / 2e-7 - 1) < 1e-6}] \
        [expr {abs([dict get $ports target_supply] / 3e-9 - 1) < 1e-6}]
} -result {39 1 1 1 1}

test benches-3.12 {S-parameter trials without a supply port fail} -body {
    port_search no_supply $linear 30.2 {2}
} -result {error: the S-parameter analysis at code 104 gave no Y_2_3}

test benches-3.13 {S-parameter trials without a short port fail} -body {
    port_search no_short $linear 30.2 {3}
} -result {error: the small-signal analysis at code 104 gave no Gm}

# A law with the ratio of the cell's corners needs at most four trials, against ten for a
# binary search with its check of the next code.
test benches-3.8 {the search closes in four trials on the cell's laws at tt, slow and fast} -body {
    set trials {}
    foreach {name law} {
        law_tt   {29.37 * exp(0.00458 * v(code))}
        law_slow {23.60 * exp(0.00464 * v(code))}
        law_fast {37.39 * exp(0.00451 * v(code))}
    } {
        set log [run_deck $name [search_deck $law 50]]
        lappend trials [expr {[dict get [figures $log {target_code target_gm trials}] trials] <= 4}]
    }
    set trials
} -result {1 1 1}

# A law with uneven steps, like the range boundaries of tune_dac, must give the code of a full scan.
test benches-3.9 {on uneven steps the search agrees with a scan of every code} -body {
    set law {10 + 0.2 * v(code) + 3 * (v(code) > 63.5) + 2 * (v(code) > 127.5) + 1.5 * (v(code) > 191.5)}
    set found {}
    foreach target {22.13 23.2 36.67 39.2 51.87 54.2 66.9} {
        set best 0
        set best_distance Inf
        for {set code 0} {$code < 256} {incr code} {
            set gm [expr {10 + 0.2 * $code + 3 * ($code > 63.5) + 2 * ($code > 127.5) + 1.5 * ($code > 191.5)}]
            if {abs($gm - $target) < $best_distance} {
                set best $code
                set best_distance [expr {abs($gm - $target)}]
            }
        }
        lappend found [expr {[search uneven_[string map {. _} $target] $law $target] == $best}]
    }
    set found
} -result {1 1 1 1 1 1 1}

# EDGE SEARCH
# A stand-in single pole on outp, whose conductance in mS is LAW of the code, gives the search of
# benches/edge_search.inc known edges without a cell. Its corner in MHz is close to the law's value.
proc edge_deck {law target {negative outn}} {
    return "* edge search on a stand-in
vcode code 0 0
vdiff diff 0 dc 0 ac 1
gdrive 0 outp diff 0 1m
bload outp 0 i = v(outp) * ($law) * 1e-3
cload outp 0 159.15p
rnegative $negative 0 1
.control
let target = $target
.include ../benches/edge_search.inc
echo \"best_code = \$&best_code\"
echo \"best_edge = \$&best_edge\"
echo \"trials = \$&search_trials\"
.endc
.end
"
}

# Runs an edge search deck and returns the code, or the search's error line where ngspice failed.
proc edge_search {name law target {negative outn}} {
    if {[catch {run_deck $name [edge_deck $law $target $negative]} log]} {
        return [search_error $name]
    }
    return [dict get [figures $log {best_code best_edge trials}] best_code]
}

# The 1 dB edge in MHz of the stand-in at a code, from its law read by Tcl with the code put in as
# a real, so that Tcl does not divide integers. The search takes its level from the gain at 10 kHz
# and interpolates the sweep, which moves its edge up to 3 parts in 10^4 from this one, far less
# than a step. A target on this edge of a code gives that code from either side of the reading.
proc law_edge {law code} {
    set conductance [expr [string map [list v(code) $code.0] $law]]
    expr {sqrt(pow(10, 0.1) - 1) * $conductance * 1e-3 / (2 * acos(-1) * 159.15e-12) / 1e6}
}

# A target FRACTION of the way from the edge at CODE to the edge at the next code.
proc between {law code fraction} {
    set lower [law_edge $law $code]
    expr {$lower + $fraction * ([law_edge $law [expr {$code + 1}]] - $lower)}
}

# The search reads each edge as text in Hz to six digits and divides it by 1e6, and ngspice reads
# the same figure written in MHz up to a unit in the last place off that quotient. A target meant
# to equal an edge is therefore written as the quotient, from the edge the search gave at TARGET.
proc edge_reading {name law target} {
    set found [figures [run_deck $name [edge_deck $law $target]] {best_code best_edge trials}]
    return "[format %.6G [expr {[dict get $found best_edge] * 1e6}]] / 1e6"
}

set pole {1 + v(code) / 128}

test benches-5.0 {a target on the law's edge of a code gives that code} -body {
    edge_search edge_on_code $pole [law_edge $pole 40]
} -result 40

test benches-5.1 {a target equal to the search's edge of a code gives that code} -body {
    edge_search edge_equal $pole [edge_reading edge_equal_reading $pole [law_edge $pole 40]]
} -result 40

test benches-5.2 {a target 1 Hz under the edge at code 0 exhausts the range} -body {
    set edge [edge_reading edge_bottom_reading $pole [between $pole 0 0.3]]
    edge_search edge_past_bottom $pole "$edge - 1e-6"
} -result {error: the target lies under the edge at code 0, so the code range is exhausted}

test benches-5.3 {a target 1 Hz over the edge at code 255 exhausts the range} -body {
    set edge [edge_reading edge_top_reading $pole [between $pole 254 0.7]]
    edge_search edge_past_top $pole "$edge + 1e-6"
} -result {error: the target lies over the edge at code 255, so the code range is exhausted}

# Code 128 is the first trial, so its edge is kept through seven more trials before it is weighed
# against the edge at code 127.
test benches-5.4 {between two codes the search picks the nearer, lower one} -body {
    edge_search edge_nearer_lower $pole [between $pole 127 0.3]
} -result 127

test benches-5.5 {between two codes the search picks the nearer, upper one} -body {
    edge_search edge_nearer_upper $pole [between $pole 127 0.7]
} -result 128

test benches-5.6 {a target nearer the edge at code 0 than at code 1 gives code 0} -body {
    edge_search edge_bottom_end $pole [between $pole 0 0.3]
} -result 0

test benches-5.7 {a target nearer the edge at code 255 than at code 254 gives code 255} -body {
    edge_search edge_top_end $pole [between $pole 254 0.7]
} -result 255

test benches-5.8 {a target equal to the search's edge at either end code gives that end} -body {
    set bottom [edge_reading edge_bottom_equal_reading $pole [between $pole 0 0.3]]
    set top [edge_reading edge_top_equal_reading $pole [between $pole 254 0.7]]
    list [edge_search edge_bottom_equal $pole $bottom] [edge_search edge_top_equal $pole $top]
} -result {0 255}

# A conductance of 100 mS puts the corner near 100 MHz, so the gain falls by less than 0.01 dB
# up to 2 MHz.
test benches-5.9 {a flat response puts the edge over 2 MHz at every code and exhausts the range} -body {
    edge_search edge_flat 100 1.0
} -result {error: the target lies under the edge at code 0, so the code range is exhausted}

# From code 200 up the conductance is 100 mS, which puts those edges over 2 MHz.
test benches-5.13 {edges over 2 MHz above the target count as over it} -body {
    edge_search edge_over {v(code) < 200 ? 1 + v(code) / 128 : 100} 1.0
} -result 124

test benches-5.10 {an AC result without the negative output fails} -body {
    edge_search edge_missing_output $pole 1.0 other
} -result {error: the AC analysis at code 128 gave no passband edge}

test benches-5.11 {an AC result of an infinite conductance fails} -body {
    edge_search edge_garbled {(1 + v(code) / 128) / (v(code) - 128)} 1.0
} -result {error: the AC analysis at code 128 gave no passband edge}

# Conductances of 891 mS and 1122 mS hold the gain at -59 dB and -61 dB, flat to 2 MHz, either
# side of the search's floor of -60 dB for a passband.
test benches-5.14 {a passband just over -60 dB counts and one just under it has no edge} -body {
    list [edge_search edge_floor_over 891 1.0] [edge_search edge_floor_under 1122 1.0]
} -result {{error: the target lies under the edge at code 0, so the code range is exhausted} {error: the AC analysis at code 128 gave no passband edge}}

# Codes 0 and 1 take the most trials, eight bits and then code 0.
test benches-5.12 {the search ends in at most nine trials anywhere inside the range} -body {
    set trials {}
    foreach {name target} [list \
        edge_trials_0 [between $pole 0 0.3] \
        edge_trials_1 [between $pole 0 0.7] \
        edge_trials_40 [law_edge $pole 40] \
        edge_trials_127 [between $pole 127 0.3] \
        edge_trials_255 [between $pole 254 0.7] \
    ] {
        set found [figures [run_deck $name [edge_deck $pole $target]] {best_code best_edge trials}]
        lappend trials [expr {[dict get $found trials] <= 9}]
    }
    set trials
} -result {1 1 1 1 1}

# POWER-UP GUARD
# A transient that gives up early leaves a window that linearize fills, so the bench must check
# where the transient ended. A stop at 5 us stands for a solver that gives up.
test benches-4.0 {a power-up transient that ends early fails the bench} -body {
    set text [read_file [file join $root benches gm_powerup.sp]]
    if {![regsub -line {^tran 100n 101u 0 1u$} $text "stop when time > 5u\ntran 100n 101u 0 1u" text]} {
        error "gm_powerup.sp has no fast-ramp transient to stop"
    }
    set failed [catch {run_deck powerup_stopped $text}]
    set log [read_file [file join $scratch powerup_stopped run.log]]
    list $failed [regexp -line {^Error: the transient of the fast ramp stopped at } $log]
} -result {1 1}

cleanupTests
