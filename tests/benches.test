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
    set text [read_file [file join $root benches gm_psrr.sp]]
    regsub -line {^\.include \.\./cells/gm_cell\.spice$} $text ".include [file join $root tests cases garbled_cell.spice]" text
    set failed [catch {figures [run_deck garbled $text] {psrr_db}} message]
    list $failed [regexp {ngspice failed|figure psrr_db missing} $message]
} -result {1 1}

# HAND CHECK OF GM
# Gm of the two mirrored halves is the mean gm of the output inverter's devices, M3a and M4a, when the
# tail nodes are a virtual ground. A factor of 2 or a swapped device would move it far past 5%.
test benches-2.0 {Gm of gm_psrr at its target code equals the op-point gm of the output inverter} -body {
    set bench [figures [run_deck gm_psrr [read_file [file join $root benches gm_psrr.sp]]] {target_code gm_us}]
    set code [dict get $bench target_code]
    set bits {}
    foreach weight {64 32 16 8 4 2 1} {
        lappend bits [expr {($code & $weight) ? 1.2 : 0}]
    }
    set text "* op-point gm of the output inverter
.lib cornerMOSlv.lib mos_tt
.include ../cells/gm_cell.spice
vdd vdda 0 1.2
"
    foreach bit {coarse1 coarse0 fine4 fine3 fine2 fine1 fine0} value $bits {
        append text "v$bit $bit 0 $value\n"
    }
    append text {ecommonp common half outp 0 0.5
ecommonn half 0 outn 0 0.5
vinp inp common 0
vinn inn common 0
xdut inp inn outp outn coarse1 coarse0 fine4 fine3 fine2 fine1 fine0 vdda 0 gm_cell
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

cleanupTests
