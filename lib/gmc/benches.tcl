namespace eval ::gmc::benches {
    variable names {gm_code gm_small_signal gm_powerup gm_cm_loop gain gm_held gm_common_mode gm_cm_kick gm_matching gm_headroom tune_dac_code tune_dac_settling}
}

# PLACEHOLDERS
proc ::gmc::benches::number {value} {
    format %.6g $value
}

proc ::gmc::benches::code_over {weight} {
    expr {$weight == 1 ? "v(code)" : "v(code)/$weight"}
}

# One source for each code port, at level where its bit of v(code) is set. The offset of 1e-3 keeps
# floor from dropping a whole code that ngspice holds a rounding error under its value.
proc ::gmc::benches::code_sources {level} {
    set ports $::gmc::netlist::code_ports
    set weight [expr {1 << [llength $ports]}]
    set lines {}
    foreach port $ports {
        set weight [expr {$weight / 2}]
        lappend lines [format "b%s %s 0 v=%s*(floor(%s+1e-3)-2*floor(%s+1e-3))" $port $port $level \
            [code_over $weight] [code_over [expr {2 * $weight}]]]
    }
    join $lines \n
}

proc ::gmc::benches::placeholders {design} {
    dict create \
        TARGET_US [number [expr {[dict get $design gm_s] * 1e6}]] \
        TOP_RATIO [number [dict get $design top_ratio]] \
        BOTTOM_RATIO [number [dict get $design bottom_ratio]] \
        CODE_PINS $::gmc::netlist::code_ports \
        CODE_SOURCES [code_sources "{vdd}"] \
        RAMPED_CODE_SOURCES [code_sources "v(vdda)"]
}

# FILLING
proc ::gmc::benches::fill {path text values} {
    set map {}
    dict for {name value} $values {
        lappend map @$name@ $value
    }
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach {whole name} [regexp -all -inline {@([A-Za-z_][A-Za-z0-9_]*)@} $line] {
            if {![dict exists $values $name]} {
                error "$path line $number: unknown placeholder $whole"
            }
        }
        set line [string map $map $line]
        if {[regexp {@[A-Z_][A-Z0-9_]*} $line whole]} {
            error "$path line $number: placeholder $whole is left unfilled"
        }
        lappend lines $line
    }
    join $lines \n
}

# DECKS
# The generator's line takes the place of the SPICE title, so a template must begin with its title
# as a comment, or ngspice would read that line as an element.
proc ::gmc::benches::decks {design source folder} {
    variable names
    set values [placeholders $design]
    set decks {}
    foreach name $names {
        set path [file join $folder $name.sp]
        if {![file isfile $path]} {
            error "bench template $path does not exist"
        }
        set stream [open $path r]
        set text [read $stream]
        close $stream
        if {[string index $text 0] ne "*"} {
            error "$path line 1: expected the bench title as a comment"
        }
        set header "* Written by gmc netlist from $source and $path. Do not edit."
        dict set decks $name.sp "$header\n[fill $path $text $values]"
    }
    return $decks
}
