namespace eval ::gmc::compensation {
    # rppd at typ, in ohm a square, and the width of every lead resistor.
    variable sheet 260.0
    variable width 1.0
}

# LEAD RESISTORS
# A cell whose Gm lags by w tau turns every capacitor C of its node into jwC (1 + jw tau), a negative
# conductance w^2 tau C. A resistor R in series with C adds w^2 R C^2, so a floating device gets
# R C = tau, and a grounded MIM of count devices also carries the pin capacitance beside it.
proc ::gmc::compensation::grounded_resistance {delay total mim count} {
    expr {$delay * $total * $count / ($mim * $mim)}
}

proc ::gmc::compensation::floating_resistance {delay capacitance} {
    expr {$delay / $capacitance}
}

# Length of an rppd of the lead width for a resistance, on a 10 nm grid. The kit adds an end
# resistance of 35 ohm um over the width at each end and widens the body by 6 nm.
proc ::gmc::compensation::rppd_length {resistance} {
    variable sheet
    variable width
    set ends [expr {2.0 * 35.0 / $width}]
    set length [expr {($resistance - $ends) * ($width + 0.006) / $sheet}]
    set length [expr {round($length * 100.0) / 100.0}]
    if {$length < 1.0} {
        error "a lead resistor of [format %.0f $resistance] ohm would be [format %.2f $length] um long, under 1 um"
    }
    return $length
}

# IDEAL DECK
# The reference is the ideal deck of the design with the cells' loss and no lag. Each remedy runs in
# the ideal deck with the cells' loss and lag, and its deviation is the largest difference in gain from
# the ripple band's start up to the ripple edge, each gain taken relative to its own at the start.
proc ::gmc::compensation::reference {spec elements folder} {
    band_response [dict replace $spec excess_delay_s 0.0 compensation none] $elements [file join $folder reference]
}

proc ::gmc::compensation::band_response {spec elements folder} {
    set deck [file join $folder band.sp]
    file mkdir $folder
    set stream [open $deck w]
    puts -nonewline $stream [::gmc::deck::gyrator $spec compensation $elements band]
    close $stream
    set run [::gmc::deck::simulate $deck [file join $folder run]]
    lassign [::gmc::deck::read_response $run band.txt] frequencies gains
    set start [lindex $gains 0]
    list $frequencies [lmap gain $gains {expr {$gain - $start}}]
}

proc ::gmc::compensation::deviation {spec elements reference folder} {
    lassign $reference frequencies gains
    lassign [band_response $spec $elements $folder] measured_frequencies measured_gains
    if {[llength $measured_frequencies] != [llength $frequencies]} {
        error "the remedy's sweep has [llength $measured_frequencies] points against [llength $frequencies]"
    }
    set largest 0.0
    foreach a $gains b $measured_gains {
        set largest [expr {max($largest, abs($b - $a))}]
    }
    return $largest
}

# MEASURED CELL
# Worst ripple and least stopband over the corners of the filter built from the measured cells with no
# remedy, with the lead resistors and with the fitted elements, as the best bench would read them. The
# elements are those of the design predistorted for the characterised loss.
proc ::gmc::compensation::compare {spec elements corners} {
    set result {}
    foreach remedy {none lead} {
        set judged [::gmc::measured::judge $spec $corners $elements $remedy]
        if {$judged eq {}} {
            error "the design has no room for the cells' pins"
        }
        dict set result $remedy $judged
    }
    lassign [::gmc::measured::fit $spec $corners] loss fitted scan share
    # Where no fitted design holds the stopband, the remedy is judged to fail and names no loss.
    if {$loss eq {}} {
        dict set result fitted {Inf -Inf}
        dict set result fitted_loss none
        dict set result fitted_share 0
    } else {
        lassign [::gmc::measured::shared $spec $share] led remedy
        dict set result fitted [::gmc::measured::judge $led $corners $fitted $remedy]
        dict set result fitted_loss $loss
        dict set result fitted_share $share
    }
    dict set result fitted_elements $fitted
    dict set result scan $scan
    return $result
}

# The better remedy has the least worst ripple of those whose stopband holds fit_stopband_db.
proc ::gmc::compensation::better {spec comparison} {
    set floor [dict get $spec fit_stopband_db]
    set choice {}
    foreach remedy {none lead fitted} {
        lassign [dict get $comparison $remedy] ripple stopband
        if {$stopband >= $floor && ($choice eq {} || $ripple < [lindex [dict get $comparison $choice] 0])} {
            set choice $remedy
        }
    }
    if {$choice eq {}} {
        return none
    }
    return $choice
}

# The lead resistors against no remedy in the ideal deck with the cells' lag, as a check of their sign
# and size.
proc ::gmc::compensation::judge {spec elements folder} {
    if {[dict get $spec excess_delay_s] == 0} {
        return [dict create none 0.0 lead 0.0]
    }
    set reference [reference $spec $elements $folder]
    dict create none [deviation [dict replace $spec compensation none] $elements $reference [file join $folder none]] \
        lead [deviation [dict replace $spec compensation lead] $elements $reference [file join $folder lead]]
}

# Lead resistors that leave the ideal deck further from the reference than no remedy at all are refused.
proc ::gmc::compensation::check {comparison chosen} {
    if {$chosen ne "lead"} {
        return
    }
    set none [dict get $comparison none]
    set remedy [dict get $comparison $chosen]
    if {$remedy >= $none && $none > 0} {
        error "the $chosen compensation leaves the ideal deck [format %.4f $remedy] dB from the reference,\
            no nearer than [format %.4f $none] dB without it"
    }
}
