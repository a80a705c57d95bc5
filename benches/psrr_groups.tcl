# Splits the supply rejection of gm_cell by device group: each group alone carries mismatch.
# Usage: tclsh benches/psrr_groups.tcl ?SAMPLES?

set root [file dirname [file dirname [file normalize [info script]]]]

# GROUPS
# Device names of cells/gm_cell.spice, matched after the leading X.
set groups {
    input_nmos  {^M2}
    input_pmos  {^M1}
    output_nmos {^M4}
    output_pmos {^M3}
    load_nmos   {^L..N$}
    load_pmos   {^L..P$}
    tails       {^[TS][PN]}
    logic_links {^(I|G|E|MC)}
}

source [file join $root benches files.tcl]

set samples [expr {$argc > 0 ? [lindex $argv 0] : 20}]
if {![string is integer -strict $samples] || $samples < 2} {
    fail "SAMPLES is a whole number of at least 2"
}
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set deck [read_text [file join $root benches gm_small_signal.sp]]
set cell [read_text [file join $root cells gm_cell.spice]]
set init [read_text [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
if {![regsub -line {^\.lib cornerMOSlv\.lib mos_tt$} $deck ".lib cornerMOSlv.lib mos_tt_mismatch" deck]} {
    fail "gm_small_signal.sp has no typical model line to replace"
}

# RUNS
set total 0.0
foreach {group pattern} $groups {
    # mm_ok=0 turns off the kit's mismatch draw of every device outside the group.
    set lines {}
    foreach line [split $cell \n] {
        if {[regexp {^X(\S+) } $line -> name] && ![regexp $pattern $name]} {
            append line " mm_ok=0"
        }
        lappend lines $line
    }
    set folder [file join $root build psrr_groups $group]
    file mkdir $folder
    write_text [file join $folder gm_cell.spice] [join $lines \n]
    write_text [file join $folder .spiceinit] "$init\nset num_threads=1\n"
    set ratios {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set text $deck
        regsub -line {^\.include \.\./cells/gm_cell\.spice$} $text ".include gm_cell.spice\n.option seed=$seed" text
        regsub -all -line {^\.include \.\./} $text ".include $root/" text
        write_text [file join $folder run.sp] $text
        set here [pwd]
        cd $folder
        catch {exec env PDK=ihp-sg13g2 ngspice -b run.sp >& run.log}
        cd $here
        if {![regexp -line {^psrr_db = (\S+)$} [read_text [file join $folder run.log]] -> value] || ![string is double -strict $value]} {
            fail "$group sample $seed gave no psrr_db, see [file join $folder run.log]"
        }
        lappend ratios [expr {pow(10, -$value / 20.0)}]
    }
    set sum 0.0
    foreach ratio $ratios {
        set sum [expr {$sum + $ratio * $ratio}]
    }
    set rms [expr {sqrt($sum / [llength $ratios])}]
    set total [expr {$total + $rms * $rms}]
    set worst [tcl::mathfunc::max {*}$ratios]
    puts [format "%-12s rms %6.1f dB  worst %6.1f dB" $group [expr {-20 * log10($rms)}] [expr {-20 * log10($worst)}]]
}
puts [format "%-12s rms %6.1f dB" "sum of groups" [expr {-10 * log10($total)}]]
