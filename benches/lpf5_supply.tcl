set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gmc

# FILES
proc read_file {path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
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

# DECKS
# The corner's header without its mismatch libraries, and how many it changed.
proc nominal_header {header} {
    set count [regsub -all -line {^(\.lib\s+\S+\s+\w+?)_mismatch\s*$} $header {\1} nominal]
    list $nominal $count
}

# The deck without its own models, cells, supply and code, with its includes of benches/ made
# absolute, since the runs live in the sign-off's folder.
proc deck_body {text} {
    global root
    set lines {}
    foreach line [lrange [split $text \n] 1 end] {
        if {[regexp {^\.lib\s} $line] || [regexp {^\.include\s+\.\./cells/} $line]
                || [regexp {^\.param\s+(vdd|code)=} $line] || [regexp {^\.end\s*$} $line]} {
            continue
        }
        if {[regexp {^\.include\s+\.\./benches/(\S+)$} $line -> name]} {
            set line ".include [file join $root benches $name]"
        }
        lappend lines $line
    }
    join $lines \n
}

proc compose {title body netlist header code} {
    return "* $title\n$body\n.include $netlist\n$header\n.param code=$code\n.end\n"
}

# RUNS
# Each deck runs in a folder of its own inside the sample's, through gmc's runner. The kit's
# start-up file beside the deck takes the place of the sign-off's.
proc simulate {folder name text} {
    set deck [file join $folder $name.sp]
    write_file $deck $text
    set run [::gmc::deck::simulate $deck [file join $folder $name]]
    read_file [file join $run run.log]
}

# Each name printed once as "name = number", and no error in the log.
proc figures {log names} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR)\y|simulation\(s\) aborted|Timestep too small|no such command} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && $name in $names} {
            if {[dict exists $values $name]} {
                error "$name is printed twice"
            }
            if {![string is double -strict $value] || $value != $value} {
                error "$name is '$value', not a number"
            }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "the run printed no $name"
        }
    }
    return $values
}

proc held_code {values} {
    set code [dict get $values held_code]
    if {$code != int($code) || $code < 0 || $code > 255} {
        error "held code $code is not a code from 0 to 255"
    }
    expr {int($code)}
}

# SAMPLE
# The search without mismatch gives the same code in every sample of a corner, so the first
# sample to finish it leaves the code beside the samples' folders and the others read it there.
# The sign-off empties those folders before each run.
proc main {} {
    global env root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_SEED SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set header [read_file $env(SIGNOFF_HEADER)]
    lassign [nominal_header $header] nominal count
    if {$env(SIGNOFF_SEED) ne {} && $count == 0} {
        error "the header of sample $env(SIGNOFF_SEED) holds no mismatch library"
    }
    set body [deck_body [read_file [file join $root benches lpf5_supply.sp]]]
    set netlist $env(SIGNOFF_NETLIST)
    set folder $env(SIGNOFF_DIR)
    set key "$env(SIGNOFF_CORNER)_$env(SIGNOFF_TEMP)_$env(SIGNOFF_VDD)"
    set cache [file join [file dirname $folder] held_code_$key.txt]
    if {[file isfile $cache]} {
        set code [held_code [figures [read_file $cache] held_code]]
    } else {
        set code [held_code [figures [simulate $folder search \
            [compose "lpf5 code search without mismatch" $body $netlist $nominal -1]] held_code]]
        write_file $cache.[pid] "held_code = $code\n"
        file rename -force $cache.[pid] $cache
    }
    set sample [figures [simulate $folder supply [compose "lpf5 supply rejection at code $code" $body $netlist $header $code]] \
        {held_code supply_rejection_db}]
    if {[held_code $sample] != $code} {
        error "the sample ran at code [held_code $sample], not the held code $code"
    }
    puts "held_code = $code"
    puts "supply_rejection_db = [dict get $sample supply_rejection_db]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "lpf5_supply.tcl: $message"
        exit 1
    }
}
