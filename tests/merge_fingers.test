package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases merge_fingers]
set scratch [file join $root build tests merge_fingers]
lappend auto_path [file join $root lib]
package require gmc
file delete -force $scratch
file mkdir $scratch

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

# Exit status, then the summary or the message, then the device lines written.
proc merge {name {cell pair} {schematic {}}} {
    global root cases scratch
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set"
    }
    set out [file join $scratch $name.spice]
    file delete $out
    set command [list $::env(PYTHON_EXE) [file join $root layout merge_fingers.py] [file join $cases $name.spice] $cell $out]
    if {$schematic ne {}} {
        lappend command --schematic [file join $cases $schematic.spice]
    }
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set devices {}
    if {[file exists $out]} {
        foreach line [split [read_file $out] \n] {
            if {[regexp {^[XCR]} $line]} {
                lappend devices $line
            }
        }
    }
    list $status [string trim $output] $devices
}

# MERGING
# X0 has ad 1p on d and as 2p on s. X1 is turned about, so its as of 7p lies on d and its ad of 3p
# on s. The merged device has ad 1p + 7p = 8p, as 2p + 3p = 5p, pd 4u + 12u = 16u and ps 6u + 8u = 14u.
test merge_fingers-1.1 {a finger turned about adds its areas to the nets they lie on} -body {
    merge swapped
} -result {0 {pair: 2 MOS fingers merged into 1 devices, 0 dummies dropped, 1 capacitors and 0 other devices kept} {{C0 d s 1f} {X0 d g s b sg13_lv_nmos w=1e-05 l=1u ng=2 ad=8e-12 as=5e-12 pd=1.6e-05 ps=1.4e-05 pre_layout=0}}}

test merge_fingers-1.2 {fingers of two widths on the same nets stay two devices, wide finger first} -body {
    merge unequal
} -result {0 {pair: 3 MOS fingers merged into 2 devices, 0 dummies dropped, 0 capacitors and 0 other devices kept} {{X0 d g s b sg13_lv_nmos w=1e-05 l=1u ng=2 ad=2e-12 as=2e-12 pd=8e-06 ps=8e-06 pre_layout=0} {X1 d g s b sg13_lv_nmos w=2e-06 l=1u ng=1 ad=1e-12 as=1e-12 pd=4e-06 ps=4e-06 pre_layout=0}}}

test merge_fingers-1.3 {fingers of two widths on the same nets stay two devices, narrow finger first} -body {
    merge unequal_turned
} -result {0 {pair: 3 MOS fingers merged into 2 devices, 0 dummies dropped, 0 capacitors and 0 other devices kept} {{X0 d g s b sg13_lv_nmos w=2e-06 l=1u ng=1 ad=1e-12 as=1e-12 pd=4e-06 ps=4e-06 pre_layout=0} {X1 d g s b sg13_lv_nmos w=1e-05 l=1u ng=2 ad=2e-12 as=2e-12 pd=8e-06 ps=8e-06 pre_layout=0}}}

test merge_fingers-1.4 {a dummy with every pin on the rail is dropped, and one with its gate on a net is kept} -body {
    merge dummies
} -result {0 {pair: 3 MOS fingers merged into 2 devices, 1 dummies dropped, 0 capacitors and 0 other devices kept} {{X1 vssa g vssa vssa sg13_lv_nmos w=5e-06 l=1u ng=1 ad=1e-12 as=1e-12 pd=4e-06 ps=4e-06 pre_layout=0} {X2 d g s vssa sg13_lv_nmos w=5e-06 l=1u ng=1 ad=1e-12 as=1e-12 pd=4e-06 ps=4e-06 pre_layout=0}}}

test merge_fingers-1.5 {capacitors, passives and resistors are kept, and a continuation line is read} -body {
    merge kept
} -result {0 {pair: 1 MOS fingers merged into 1 devices, 0 dummies dropped, 1 capacitors and 3 other devices kept} {{X1 d s rppd l=10u w=0.5u b=0} {X2 d b cap_cmim l=20u w=20u} {C0 d g 2.5f} {Rfloat0 s 0 1e15} {X0 d g s b sg13_lv_pmos w=5e-06 l=1u ng=1 ad=1e-12 as=1e-12 pd=4e-06 ps=4e-06 pre_layout=0}}}

# XM1 of the schematic has d and s the other way from the first finger, so the merged device takes
# its name and turns: the area on net s is X0's as of 2p and X1's ad of 3p, 5p, and on net d 1p and
# 7p, 8p. The pmos finger has another length than XM2 and keeps Magic's name.
test merge_fingers-1.6 {a merged device takes the name and the drain of the one schematic device on its nets} -body {
    merge named pair named_schematic
} -result {0 {pair: 3 MOS fingers merged into 2 devices, 0 dummies dropped, 0 capacitors and 0 other devices kept, 1 devices named after the schematic} {{XM1 s g d b sg13_lv_nmos w=1e-05 l=1u ng=2 ad=5e-12 as=8e-12 pd=1.4e-05 ps=1.6e-05 pre_layout=0} {X2 d g s b sg13_lv_pmos w=5e-06 l=1u ng=1 ad=1e-12 as=1e-12 pd=4e-06 ps=4e-06 pre_layout=0}}}

# INPUTS
test merge_fingers-2.1 {a missing netlist fails} -body {
    lrange [merge absent] 0 1
} -match glob -result {2 {merge_fingers: cannot read */absent.spice: No such file or directory}}

test merge_fingers-2.2 {a netlist without the subcircuit fails} -body {
    lrange [merge swapped other] 0 1
} -result {2 {merge_fingers: no subcircuit other}}

test merge_fingers-2.3 {a finger without its width fails} -body {
    lrange [merge no_width] 0 1
} -result {2 {merge_fingers: line 3: X0 has no w}}

test merge_fingers-2.4 {an instance of more than one finger fails} -body {
    lrange [merge two_fingers] 0 1
} -result {2 {merge_fingers: line 3: X0 is not a single finger}}

test merge_fingers-2.5 {an element of an unknown kind fails} -body {
    lrange [merge unknown] 0 1
} -result {2 {merge_fingers: line 4: an element of a kind we do not read: T0}}

test merge_fingers-2.6 {a capacitor value that is no number fails} -body {
    lrange [merge garbled_value] 0 1
} -result {2 {merge_fingers: line 4: not a number: one_femto}}

test merge_fingers-2.7 {a subcircuit without a MOS finger fails} -body {
    lrange [merge no_mos] 0 1
} -result {2 {merge_fingers: subcircuit pair holds no MOS finger}}

test merge_fingers-2.8 {a subcircuit without its end fails, and nothing is written} -body {
    merge no_ends
} -result {2 {merge_fingers: subcircuit pair has no .ends} {}}

test merge_fingers-2.9 {a missing schematic fails} -body {
    lrange [merge named pair absent] 0 1
} -match glob -result {2 {merge_fingers: cannot read */absent.spice: No such file or directory}}

test merge_fingers-2.10 {a schematic without a MOS device in the cell fails} -body {
    lrange [merge named pair no_mos] 0 1
} -result {2 {merge_fingers: the schematic has no MOS device in pair}}

# SECOND SIMULATION
# gm_cell and tune_dac from Magic's netlists and from the merged ones, at tt and code 133, with the
# line load of the benches: the supply current, the line and Gm at 1 MHz must agree within 0.01%.
proc compare_deck {cell dac} {
    global root
    return "* gm_cell extracted against its merged fingers
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $cell
.include $dac
.include [file join $root benches line_load.inc]
.param vdd=1.2
.option reltol=1e-4 noopiter
vdd vdda 0 dc {vdd}
vcode code 0 133
[::gmc::benches::code_sources {{vdd}}]
xdac $::gmc::netlist::code_ports vtune_n vdda 0 tune_dac
xlineload vtune_n 0 line_load
vdiff diff 0 dc 0 ac 1
ecommonp common half outp 0 0.5
ecommonn half 0 outn 0 0.5
einp inp common diff 0 0.5
einn inn common diff 0 -0.5
xdut inp inn outp outn vtune_n vdda 0 gm_cell
vshort outp outn 0
.control
op
let supply_ua = -i(vdd) * 1e6
let line_v = v(vtune_n)
print supply_ua line_v
ac lin 1 1meg 1meg
let gm_us = abs(i(vshort)) * 1e6
print gm_us
.endc
.end
"
}

proc figures {name cell dac} {
    global root scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    write_file [file join $folder deck.sp] [compare_deck $cell $dac]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    write_file [file join $folder .spiceinit] "[read_file $kit]\nset num_threads=1\n"
    set here [pwd]
    cd $folder
    set failed [catch {exec env PDK=ihp-sg13g2 ngspice -b deck.sp 2>@1} log]
    cd $here
    if {$failed} {
        error "ngspice failed on $name: $log"
    }
    set found {}
    foreach key {supply_ua line_v gm_us} {
        if {![regexp -line "^$key = (\\S+)" $log -> number]} {
            error "$name printed no $key"
        }
        dict set found $key $number
    }
    return $found
}

test merge_fingers-3.1 {the merged netlists simulate as Magic's do} -setup {
    exec make -s -C $root merged 2>@1
} -body {
    set magic [figures magic [file join $root build extracted gm_cell.spice] [file join $root build extracted tune_dac.spice]]
    set merged [figures merged [file join $root build merged gm_cell.spice] [file join $root build merged tune_dac.spice]]
    set far {}
    dict for {key number} $magic {
        if {abs([dict get $merged $key] / $number - 1) > 1e-4} {
            lappend far "$key $number against [dict get $merged $key]"
        }
    }
    return $far
} -result {}

cleanupTests
