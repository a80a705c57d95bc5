namespace eval ::gmc::gmid {
    variable devices {nmos pmos}
    variable lengths {0.13 0.25 0.5 1 2 4 8 16}
    # Every sweep uses one finger of 5 um, the widest finger that the cell draws.
    variable width 5.0
    variable vgs_step 0.01
    variable columns {length_um vgs_v vds_v id_per_w_a_um gm_id_per_v gm_gds ft_hz}
}

# GRID
proc ::gmc::gmid::vgs_values {vdd} {
    variable vgs_step
    set count [expr {int(round($vdd / $vgs_step))}]
    set values {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend values [format %.3f [expr {$i * $vgs_step}]]
    }
    return $values
}

# Drain voltages from 20 mV, for the triode tails, up to the supply.
proc ::gmc::gmid::vds_values {vdd} {
    set values {0.020}
    set count [expr {int(floor($vdd / 0.05 + 1e-9))}]
    for {set i 1} {$i <= $count} {incr i} {
        lappend values [format %.3f [expr {$i * 0.05}]]
    }
    return $values
}

proc ::gmc::gmid::length_list {extra} {
    variable lengths
    set all $lengths
    foreach length $extra {
        if {![string is double -strict $length] || $length < 0.13 || $length > 100} {
            error "length '$length' is not between 0.13 um and 100 um"
        }
        lappend all $length
    }
    lsort -real -unique [lmap length $all {format %.3f $length}]
}

# DECKS
proc ::gmc::gmid::deck {device length corner} {
    variable width
    set process [dict get $corner process]
    set vdd [dict get $corner vdd]
    set sign [expr {$device eq "pmos" ? -1 : 1}]
    set probe "@n.xm.nsg13_lv_$device"
    set vectors [join [lmap item {ids gm gds cgg} {set _ "$probe\[$item\]"}]]
    set text "* gm/ID sweep of sg13_lv_$device at L = $length um, corner [dict get $corner name], written by gmc gmid\n"
    append text ".lib cornerMOSlv.lib mos_$process\n"
    append text ".temp [dict get $corner temp]\n"
    append text "vg g 0 0\nvd d 0 0\n"
    append text "xm d g 0 0 sg13_lv_$device w=${width}u l=${length}u ng=1\n"
    append text ".control\nsave v(g) v(d) $vectors\nset wr_singlescale\nset numdgt=9\n"
    set first 1
    foreach vds [vds_values $vdd] {
        append text "alter vd dc = [expr {$sign * $vds}]\n"
        append text "dc vg 0 [expr {$sign * $vdd}] [expr {$sign * $::gmc::gmid::vgs_step}]\n"
        append text "wrdata sweep.txt v(d) $vectors\n"
        if {$first} {
            append text "set appendwrite\n"
            set first 0
        }
        append text "destroy\n"
    }
    append text ".endc\n.end\n"
}

# RUNS
# Runs every deck in a folder of its own, as many at once as this process may use cores.
proc ::gmc::gmid::run_all {jobs models} {
    set cores [cores]
    set queue $jobs
    set running {}
    set failures {}
    set done 0
    set total [llength $jobs]
    set init [file join $models .spiceinit]
    if {![file isfile $init]} {
        error "no ngspice start-up file at $init"
    }
    if {[auto_execok ngspice] eq {}} {
        error "ngspice is not on the PATH"
    }
    set stream [open $init r]
    set kit [::read $stream]
    close $stream
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $cores} {
            set queue [lassign $queue job]
            lassign $job name folder text
            file delete -force $folder
            file mkdir $folder
            write [file join $folder deck.sp] $text
            write [file join $folder .spiceinit] "$kit\nset num_threads=1\n"
            set here [pwd]
            cd $folder
            set channel [open [list |env PDK=ihp-sg13g2 ngspice -b deck.sp 2>@1] r]
            cd $here
            set log [open [file join $folder run.log] w]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::gmc::gmid::finished $channel $log]
            dict set running $channel [list $name $folder]
        }
        vwait ::gmc::gmid::event
        lassign $::gmc::gmid::event channel status
        lassign [dict get $running $channel] name folder
        dict unset running $channel
        incr done
        if {$status} {
            lappend failures "$name (see [file join $folder run.log])"
            puts "gmid: $name failed ($done of $total)"
        } else {
            puts "gmid: $name done ($done of $total)"
        }
        flush stdout
    }
    if {[llength $failures]} {
        error "ngspice failed on [join $failures {, }]"
    }
}

proc ::gmc::gmid::finished {channel log} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set ::gmc::gmid::event [list $channel $status]
}

proc ::gmc::gmid::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc ::gmc::gmid::write {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# TABLES
# Rows of one sweep, per um of width and with fT from gm and the gate capacitance.
proc ::gmc::gmid::rows {device length corner folder} {
    variable width
    set path [file join $folder sweep.txt]
    if {![file isfile $path]} {
        error "the sweep of $device at L = $length um wrote no $path"
    }
    set stream [open $path r]
    set text [::read $stream]
    close $stream
    set vdd [dict get $corner vdd]
    set vgs_values [vgs_values $vdd]
    set vds_values [vds_values $vdd]
    set lines [lmap line [split [string trim $text] \n] {string trim $line}]
    set expected [expr {[llength $vgs_values] * [llength $vds_values]}]
    if {[llength $lines] != $expected} {
        error "$path has [llength $lines] points where the sweep has $expected"
    }
    set rows {}
    set index 0
    foreach vds $vds_values {
        foreach vgs $vgs_values {
            set fields [lindex $lines $index]
            incr index
            if {[llength $fields] != 6 || ![numbers $fields]} {
                error "$path point $index: cannot read '$fields'"
            }
            lassign [lmap x $fields {expr {abs($x)}}] gate drain id gm gds cgg
            if {abs($gate - $vgs) > 1e-6 || abs($drain - $vds) > 1e-6} {
                error "$path point $index lies at $gate V, $drain V where the grid has $vgs V, $vds V"
            }
            if {$id <= 0 || $gm <= 0 || $gds <= 0 || $cgg <= 0} {
                error "$path point $index has a current, gm, gds or capacitance that is not positive"
            }
            lappend rows [format "%-7s %-6s %-6s %.6e %.6e %.6e %.6e" $length $vgs $vds \
                [expr {$id / $width}] [expr {$gm / $id}] [expr {$gm / $gds}] \
                [expr {$gm / (2 * acos(-1) * $cgg)}]]
        }
    }
    return $rows
}

# Tcl reads nan and inf as numbers, so both are refused by name.
proc ::gmc::gmid::numbers {fields} {
    foreach field $fields {
        if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
            return 0
        }
    }
    return 1
}

proc ::gmc::gmid::header {device corner} {
    variable width
    variable columns
    set text "# Written by gmc gmid from sweeps of sg13_lv_$device, one finger of $width um, at corner\
        [dict get $corner name] ([dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C). Do not edit.\n"
    append text "# device $device\n# corner [dict get $corner name]\n# vdd [dict get $corner vdd]\n"
    append text "# [join $columns { }]\n"
}

# Sweeps both devices at every length and writes FOLDER/CORNER/nmos.txt and pmos.txt.
proc ::gmc::gmid::sweep {lock corner_name kit extra folder} {
    variable devices
    set corner [::gmc::lock::corner $lock $corner_name]
    set models [::gmc::lock::kit $lock $kit]
    set lengths [length_list $extra]
    set jobs {}
    foreach device $devices {
        foreach length $lengths {
            set name "$device L=${length}u"
            lappend jobs [list $name [file join $folder runs $corner_name $device-$length] \
                [deck $device $length $corner]]
        }
    }
    run_all $jobs $models
    set written {}
    foreach device $devices {
        set text [header $device $corner]
        foreach length $lengths {
            set rows [rows $device $length $corner [file join $folder runs $corner_name $device-$length]]
            append text [join $rows \n] \n
        }
        set path [file join $folder $corner_name $device.txt]
        file mkdir [file dirname $path]
        write $path $text
        load $path
        lappend written $path
    }
    return $written
}

# LOADING
# A table is refused unless every row reads and every point of its grid is present.
proc ::gmc::gmid::load {path} {
    if {![file isfile $path]} {
        error "gm/ID table $path does not exist"
    }
    set stream [open $path r]
    set text [::read $stream]
    close $stream
    set table [dict create path $path]
    set grid {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^# (device|corner|vdd) (\S+)$} $line -> key value]} {
            dict set table $key $value
            continue
        }
        if {[string match #* $line] || [string trim $line] eq {}} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7 || ![numbers $fields]} {
            error "$path line $number: cannot read '$line'"
        }
        lassign $fields length vgs vds id_w gm_id gm_gds ft
        foreach value [list $id_w $gm_id $gm_gds $ft] {
            if {$value <= 0} {
                error "$path line $number: a figure is not positive"
            }
        }
        set key [list [format %.3f $length] [format %.3f $vgs] [format %.3f $vds]]
        if {[dict exists $grid $key]} {
            error "$path line $number: the point $key is given twice"
        }
        dict set grid $key [list $id_w $gm_id $gm_gds $ft]
    }
    foreach key {device corner vdd} {
        if {![dict exists $table $key]} {
            error "$path has no $key line"
        }
    }
    set lengths [lsort -real -unique [lmap key [dict keys $grid] {lindex $key 0}]]
    set vgs_values [lsort -real -unique [lmap key [dict keys $grid] {lindex $key 1}]]
    set vds_values [lsort -real -unique [lmap key [dict keys $grid] {lindex $key 2}]]
    if {![llength $lengths]} {
        error "$path has no points"
    }
    set missing 0
    foreach length $lengths {
        foreach vgs $vgs_values {
            foreach vds $vds_values {
                if {![dict exists $grid [list $length $vgs $vds]]} {
                    incr missing
                }
            }
        }
    }
    if {$missing} {
        error "$path misses $missing points of its grid"
    }
    dict set table lengths $lengths
    dict set table vgs $vgs_values
    dict set table vds $vds_values
    dict set table grid $grid
    return $table
}

# LOOKUP
# Figures at a length of the grid, interpolated linearly in VGS and VDS.
proc ::gmc::gmid::point {table length vgs vds} {
    set length [format %.3f $length]
    if {$length ni [dict get $table lengths]} {
        error "[dict get $table path] has no length $length um"
    }
    lassign [bracket [dict get $table vgs] $vgs VGS] g0 g1 fg
    lassign [bracket [dict get $table vds] $vds VDS] d0 d1 fd
    set grid [dict get $table grid]
    set result {}
    foreach name {id_per_w gm_id gm_gds ft_hz} index {0 1 2 3} {
        set a [lindex [dict get $grid [list $length $g0 $d0]] $index]
        set b [lindex [dict get $grid [list $length $g1 $d0]] $index]
        set c [lindex [dict get $grid [list $length $g0 $d1]] $index]
        set d [lindex [dict get $grid [list $length $g1 $d1]] $index]
        set low [expr {$a + ($b - $a) * $fg}]
        set high [expr {$c + ($d - $c) * $fg}]
        dict set result $name [expr {$low + ($high - $low) * $fd}]
    }
    return $result
}

proc ::gmc::gmid::bracket {values value name} {
    if {$value < [lindex $values 0] - 1e-9 || $value > [lindex $values end] + 1e-9} {
        error "$name $value V lies outside the table, [lindex $values 0] V to [lindex $values end] V"
    }
    for {set i 1} {$i < [llength $values]} {incr i} {
        set high [lindex $values $i]
        if {$value <= $high + 1e-9} {
            set low [lindex $values $i-1]
            return [list $low $high [expr {max(0.0, min(1.0, ($value - $low) / ($high - $low)))}]]
        }
    }
    set last [lindex $values end]
    list $last $last 0.0
}
