namespace eval ::gmc::lock {}

# READING
# The tool reads only the kit and the corner tables of the locked limits. Other tables are skipped
# whole, and a line it cannot parse inside a corner table is an error.
proc ::gmc::lock::read {path} {
    if {![file isfile $path]} {
        error "locked limits $path do not exist"
    }
    set stream [open $path r]
    set text [::read $stream]
    close $stream
    set kit {}
    set corners {}
    set section top
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq {}} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> table]} {
            set section $table
            if {$section eq "corner"} {
                lappend corners {}
            }
            continue
        }
        if {[regexp {^\[} $line]} {
            set section other
            continue
        }
        if {$section ni {top corner}} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path line $number: cannot read '$line'"
        }
        set value [value $path $number $value]
        if {$section eq "top"} {
            if {$key eq "kit"} {
                set kit $value
            }
            continue
        }
        set corner [lindex $corners end]
        dict set corner $key $value
        lset corners end $corner
    }
    if {$kit eq {}} {
        error "$path names no kit"
    }
    set table {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "$path: corner [dict get $corner name] has $key '[dict get $corner $key]'"
            }
        }
        dict set table [dict get $corner name] $corner
    }
    if {![dict size $table]} {
        error "$path has no corner"
    }
    dict create kit $kit corners $table
}

proc ::gmc::lock::value {path number text} {
    if {[regexp {^"([^"]*)"$} $text -> word]} {
        return $word
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\[.*\]$} $text]} {
        return $text
    }
    error "$path line $number: cannot read the value '$text'"
}

# The corner of that name, refused where the lock has none.
proc ::gmc::lock::corner {lock name} {
    set corners [dict get $lock corners]
    if {![dict exists $corners $name]} {
        error "corner $name is not in the locked limits (they name [join [dict keys $corners] {, }])"
    }
    dict get $corners $name
}

# The kit, refused where it is not the lock's or not on this machine.
proc ::gmc::lock::kit {lock name} {
    if {$name ne [dict get $lock kit]} {
        error "kit $name is not the kit of the locked limits, [dict get $lock kit]"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) $name libs.tech ngspice]
    if {![file isdirectory $models]} {
        error "kit $name has no ngspice models under $::env(PDK_ROOT)"
    }
    return $models
}
