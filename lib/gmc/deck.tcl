namespace eval ::gmc::deck {}

# IDEAL DECKS
# Both decks are references for the synthesis, never part of a cell. They sweep the response
# into response.txt and, at 20,000 points a decade from the ripple edge up, into fine.txt for
# the notches. The ladder deck also prints its transmission zeros into zeros.txt, in rad/s;
# ngspice's pole-zero analysis finds no zero in the Gm-C deck, whose common mode floats.
proc ::gmc::deck::analysis {spec output {input {}}} {
    set text ".option rshunt=1e12\n.control\nset numdgt=12\n"
    append text "ac dec 100 10k 20meg\nlet gain = db($output)\nwrdata response.txt gain\n"
    append text "ac dec 20000 [format %.9g [dict get $spec ripple_edge_hz]]\
        [format %.9g [dict get $spec stopband_to_hz]]\n"
    append text "let gain = db($output)\nwrdata fine.txt gain\n"
    if {$input ne {}} {
        append text "pz $input zer\nprint all > zeros.txt\n"
    }
    append text ".endc\n.end\n"
}

proc ::gmc::deck::ladder {spec source elements} {
    set gm [dict get $spec gm_s]
    set unit [::gmc::gyrator::unit $spec]
    set states [::gmc::ladder::states $elements]
    set text "* Ideal ladder of $source, written by gmc ladder. Reference run only.\n"
    append text "vsource in 0 dc 0 ac 1\n"
    append text "rsource in n[string range [lindex $states 0] 1 end] [format %.9g [expr {1.0 / $gm}]]\n"
    for {set i 0} {$i < [llength $states]} {incr i} {
        set name [lindex $states $i]
        set index [string range $name 1 end]
        set value [dict get $elements $name]
        if {[string index $name 0] eq "L"} {
            set left n[string range [lindex $states $i-1] 1 end]
            set right n[string range [lindex $states $i+1] 1 end]
            append text "l$index $left $right [format %.9g [expr {$value * $unit / $gm / $gm}]]\n"
            append text "c$index $left $right [format %.9g [expr {[dict get $elements C$index] * $unit}]]\n"
        } else {
            append text "c$index n$index 0 [format %.9g [expr {$value * $unit}]]\n"
        }
    }
    set last n[string range [lindex $states end] 1 end]
    append text "rload $last 0 [format %.9g [expr {1.0 / $gm}]]\n"
    append text [analysis $spec v($last) "in 0 $last 0 vol"]
}

# Fully differential Gm-C form with ideal transconductors and a loss of d Gm on every node. A cell
# that lags by the excess delay gets a capacitive feed-forward of Gm times that delay, drawn through
# a sensing source so that it loads neither of its nodes. With lead compensation, each grounded pair
# splits into the cells' pin capacitance and the MIM, and every MIM has its resistor in series.
# With band, the deck only sweeps the response up to the ripple edge into band.txt.
proc ::gmc::deck::gyrator {spec source elements {analysis full}} {
    set gm [dict get $spec gm_s]
    set loss [dict get $spec node_loss]
    set delay [dict get $spec excess_delay_s]
    set lead [expr {[dict get $spec compensation] eq "lead" && $delay > 0}]
    set text "* Ideal Gm-C form of $source with a node loss of $loss, written by gmc gyrator.\
        Reference run only.\n"
    append text ".subckt transconductor inp inn outp outn\n"
    append text "gpositive outp 0 inp inn [format %.9g $gm]\n"
    append text "gnegative outn 0 inn inp [format %.9g $gm]\n"
    if {$delay > 0} {
        append text "eforward drive 0 inp inn 1\n"
        append text "cforward drive sense [format %.9g [expr {$gm * $delay}]]\n"
        append text "vforward sense 0 0\n"
        append text "fpositive 0 outp vforward 1\n"
        append text "fnegative outn 0 vforward 1\n"
    }
    append text ".ends\n"
    append text "vinput inp 0 dc 0 ac 1\n"
    foreach cell [::gmc::gyrator::cells $elements] {
        lassign $cell name from to sign
        if {$from eq "in"} {
            set pins {inp 0}
        } else {
            set pins [list ${from}p ${from}n]
        }
        if {$sign eq "+"} {
            set pins [lreverse $pins]
        }
        append text "x$name $pins ${to}p ${to}n transconductor\n"
    }
    foreach row [::gmc::gyrator::table $spec $elements] {
        set node [dict get $row node]
        foreach side {p n} {
            if {$lead} {
                set resistance [::gmc::compensation::grounded_resistance $delay [dict get $row per_side] \
                    [dict get $row mim] 1]
                append text "c$node$side $node${side}_lead 0 [format %.9g [dict get $row mim]]\n"
                append text "rlead$node$side $node$side $node${side}_lead [format %.9g $resistance]\n"
                append text "c${node}${side}_pins $node$side 0 [format %.9g [dict get $row parasitic]]\n"
            } else {
                append text "c$node$side $node$side 0 [format %.9g [dict get $row per_side]]\n"
            }
            if {$loss > 0} {
                append text "r$node$side $node$side 0 [format %.9g [expr {1.0 / (2.0 * $loss * $gm)}]]\n"
            }
        }
    }
    set unit [::gmc::gyrator::unit $spec]
    foreach bridge [::gmc::gyrator::bridges $elements] {
        lassign $bridge name left right value
        set capacitance [expr {2.0 * $value * $unit}]
        foreach side {p n} {
            set name_side [string tolower $name]$side
            if {$lead} {
                append text "c$name_side $left$side ${name_side}_lead [format %.9g $capacitance]\n"
                append text "rlead$name_side ${name_side}_lead $right$side\
                    [format %.9g [::gmc::compensation::floating_resistance $delay $capacitance]]\n"
            } else {
                append text "c$name_side $left$side $right$side [format %.9g $capacitance]\n"
            }
        }
    }
    set last [lindex [::gmc::gyrator::nodes $elements] end]
    if {$analysis eq "band"} {
        append text ".option rshunt=1e12\n.control\nset numdgt=12\n"
        append text "ac dec 200 [format %.9g [dict get $spec ripple_from_hz]]\
            [format %.9g [dict get $spec ripple_edge_hz]]\n"
        append text "let gain = db(v(${last}p) - v(${last}n))\nwrdata band.txt gain\n.endc\n.end\n"
    } else {
        append text [analysis $spec "v(${last}p) - v(${last}n)"]
    }
}

# RUNS
# Every run has a folder of its own with the kit's start-up file beside the deck, one thread.
proc ::gmc::deck::simulate {deck folder} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $init]} {
        error "no ngspice start-up file at $init"
    }
    if {[auto_execok ngspice] eq {}} {
        error "ngspice is not on the PATH"
    }
    file delete -force $folder
    file mkdir $folder
    file copy $deck [file join $folder deck.sp]
    set stream [open $init r]
    set kit [read $stream]
    close $stream
    set stream [open [file join $folder .spiceinit] w]
    puts $stream $kit
    puts $stream "set num_threads=1"
    close $stream
    set here [pwd]
    cd $folder
    set failed [catch {exec env PDK=ihp-sg13g2 ngspice -b deck.sp >& run.log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck, see [file join $folder run.log]"
    }
    return $folder
}

proc ::gmc::deck::read_result {folder name} {
    set path [file join $folder $name]
    if {![file isfile $path]} {
        error "no $name in $folder"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# Response as two lists, frequencies and gains; zeros as a list of rad/s values.
proc ::gmc::deck::read_response {folder {name response.txt}} {
    set path [file join $folder $name]
    set text [read_result $folder $name]
    set frequencies {}
    set gains {}
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2} {
            error "$path: unparsed line '$line'"
        }
        lassign $line f g
        lappend frequencies $f
        lappend gains $g
    }
    ::gmc::measure::check_curve $frequencies $gains
    list $frequencies $gains
}

proc ::gmc::deck::read_zeros {folder} {
    set path [file join $folder zeros.txt]
    set text [read_result $folder zeros.txt]
    set zeros {}
    foreach line [split $text \n] {
        if {[regexp {^\s*zero\(\d+\)\s*=\s*(\S+),(\S+)\s*$} $line -> re im]} {
            if {![string is double -strict $re] || ![string is double -strict $im]} {
                error "$path: unparsed zero '$line'"
            }
            lappend zeros [list $re $im]
        }
    }
    if {$zeros eq {}} {
        error "$path holds no zero"
    }
    return $zeros
}
