namespace eval model {
    namespace export *
    variable deviations {-4800 -1600 1600 4800}
    variable symbol_period 625e-6
    variable symbol_count 64
    variable seed 20260
    # the first symbol starts this much early, so the filter has settled
    variable lead_time 250e-6
    # filter, tank and buffer delay from the pins to dout
    variable latency 40e-6
}

# spice numbers

proc model::spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$} $text -> mantissa suffix]} {
        error "model: $text is no spice number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne {}} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return $value
}

# The value of the first element or .param entry that a pattern finds in a
# netlist file, as a number.
proc model::netlist_value {path pattern} {
    if {![file readable $path]} {
        error "model: no readable netlist $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    if {![regexp -line -nocase $pattern $text -> value]} {
        error "model: $path has no line matching $pattern"
    }
    return [model::spice_number $value]
}

# 4-fsk pattern

# Symbols 0 to 3 (lowest to highest frequency) from a fixed-seed linear
# congruential generator. Every symbol must appear in the record.
proc model::symbols {count seed} {
    set state $seed
    set symbols {}
    for {set index 0} {$index < $count} {incr index} {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        lappend symbols [expr {($state >> 16) & 3}]
    }
    foreach symbol {0 1 2 3} {
        if {$symbol ni $symbols} {
            error "model: seed $seed gives no symbol $symbol in $count"
        }
    }
    return $symbols
}

# Points of a pwl() of the carrier's phase deviation for a continuous-phase
# 4-fsk record. The first symbol lasts lead seconds longer.
proc model::phase_points {symbols deviations period lead} {
    set phase 0.0
    set time 0.0
    set points [list 0 0]
    foreach symbol $symbols {
        set hz [lindex $deviations $symbol]
        set length [expr {$time == 0.0 ? $lead + $period : $period}]
        set time [expr {$time + $length}]
        set phase [expr {$phase + 2 * acos(-1) * $hz * $length}]
        lappend points [format %.9g $time] [format %.12g $phase]
    }
    # hold the last frequency past the end, since pwl() extrapolates
    set phase [expr {$phase + 2 * acos(-1) * $hz * $period}]
    lappend points [format %.9g [expr {$time + $period}]] [format %.12g $phase]
    return $points
}

# Least separation of adjacent levels: the lowest sample of each symbol
# less the highest sample of the symbol below it. Levels that are out of
# order give a negative separation.
proc model::level_separation {symbols samples} {
    if {[llength $symbols] != [llength $samples] || ![llength $symbols]} {
        error "model: [llength $samples] samples for [llength $symbols] symbols"
    }
    foreach symbol $symbols sample $samples {
        if {$symbol ni {0 1 2 3}} {
            error "model: symbol $symbol is not 0 to 3"
        }
        if {![measure::is_finite $sample]} {
            error "model: sample $sample is no finite number"
        }
        dict lappend levels $symbol $sample
    }
    set least {}
    foreach lower {0 1 2} {
        set upper [expr {$lower + 1}]
        if {![dict exists $levels $lower] || ![dict exists $levels $upper]} {
            error "model: symbols $lower and $upper are not both in the record"
        }
        set gap [expr {[tcl::mathfunc::min {*}[dict get $levels $upper]] - [tcl::mathfunc::max {*}[dict get $levels $lower]]}]
        if {$least eq {} || $gap < $least} {
            set least $gap
        }
    }
    return $least
}

# tank phase

# Phase in radians of the fundamental at frequency, over the whole periods
# between start and the end of the record, for a sine that reads
# sin(2 pi f t + phase).
proc model::fundamental_phase {times values frequency start} {
    set period [expr {1.0 / $frequency}]
    set stop [lindex $times end]
    set count [expr {int(($stop - $start) / $period)}]
    if {$count < 2} {
        error "model: fewer than two periods of $frequency Hz after $start"
    }
    set from [expr {$stop - $count * $period}]
    set omega [expr {2 * acos(-1) * $frequency}]
    set in_phase {}
    set quadrature {}
    foreach time $times value $values {
        lappend in_phase [expr {$value * sin($omega * $time)}]
        lappend quadrature [expr {$value * cos($omega * $time)}]
    }
    set sine [measure::window_mean $times $in_phase $from $stop]
    set cosine [measure::window_mean $times $quadrature $from $stop]
    if {hypot($sine, $cosine) == 0} {
        error "model: no component at $frequency Hz"
    }
    return [expr {atan2($cosine, $sine)}]
}

proc model::wrap {angle} {
    set pi [expr {acos(-1)}]
    while {$angle > $pi} {
        set angle [expr {$angle - 2 * $pi}]
    }
    while {$angle <= -$pi} {
        set angle [expr {$angle + 2 * $pi}]
    }
    return $angle
}

# Slope of the phase difference against frequency, in rad/Hz, from two
# steady carriers given as {frequency phase}.
proc model::phase_slope {low high} {
    lassign $low low_hz low_phase
    lassign $high high_hz high_phase
    if {$high_hz == $low_hz} {
        error "model: both carriers are at $low_hz Hz"
    }
    return [expr {[model::wrap [expr {$high_phase - $low_phase}]] / ($high_hz - $low_hz)}]
}

# Phase slope of a parallel tank driven through a capacitance to AC ground,
# -2Q/f0 in rad/Hz, with C the whole capacitance across the tank.
proc model::tank_slope {resistance inductance capacitance} {
    foreach value [list $resistance $inductance $capacitance] {
        if {![measure::is_finite $value] || $value <= 0} {
            error "model: tank element $value is not a positive number"
        }
    }
    set centre [expr {1.0 / (2 * acos(-1) * sqrt($inductance * $capacitance))}]
    set quality [expr {$resistance * sqrt($capacitance / $inductance)}]
    return [expr {-2.0 * $quality / $centre}]
}

# block figures

# Half the peak-to-peak value after start.
proc model::swing {times values start} {
    set window {}
    foreach time $times value $values {
        if {$time >= $start} {
            lappend window $value
        }
    }
    if {[llength $window] < 2} {
        error "model: no samples after $start"
    }
    return [expr {0.5 * ([tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window])}]
}

# Mean delay from each rising crossing of the input through its level after
# start to the next crossing of the output through its level, either way.
proc model::crossing_delay {times input input_level output output_level start} {
    set outputs {}
    foreach edge [measure::crossings $times $output $output_level] {
        lappend outputs [lindex $edge 0]
    }
    set delays {}
    foreach edge [measure::crossings $times $input $input_level] {
        lassign $edge at kind
        if {$at < $start || $kind ne "rise"} {
            continue
        }
        set index [lsearch -sorted -real -bisect $outputs $at]
        set next [lindex $outputs [expr {$index + 1}]]
        if {$next ne {}} {
            lappend delays [expr {$next - $at}]
        }
    }
    if {[llength $delays] < 3} {
        error "model: [llength $delays] delays found after $start, fewer than 3"
    }
    return [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}

proc model::error_pct {value reference} {
    foreach number [list $value $reference] {
        if {![measure::is_finite $number]} {
            error "model: $number is no finite number"
        }
    }
    if {$reference == 0} {
        error "model: a zero reference has no relative error"
    }
    return [expr {100.0 * abs($value - $reference) / abs($reference)}]
}

# Least-squares slope of the output levels against the carrier offsets,
# in mV/kHz, from offsets in Hz and levels in volts. Two carriers give the
# chord between them, which is also the least-squares slope of three evenly
# spaced carriers whose outer two they are (not of four or more).
proc model::demodulation_constant {offsets levels} {
    if {[llength $offsets] != [llength $levels] || [llength $offsets] < 2} {
        error "model: [llength $offsets] carrier offsets against [llength $levels] levels"
    }
    set khz {}
    foreach offset $offsets {
        if {![measure::is_finite $offset]} {
            error "model: carrier offset $offset is no number"
        }
        lappend khz [expr {$offset / 1000.0}]
    }
    foreach level $levels {
        if {![measure::is_finite $level]} {
            error "model: level $level is no finite number"
        }
    }
    if {[llength $khz] == 2} {
        lassign $khz low high
        lassign $levels low_level high_level
        if {$low == $high} {
            error "model: both carriers sit at $low kHz"
        }
        return [expr {1e3 * ($high_level - $low_level) / ($high - $low)}]
    }
    return [expr {1e3 * [lindex [measure::fit $khz $levels] 0]}]
}

# The samples symbol_0 to symbol_N-1 that a log prints, in order.
proc model::record_samples {path count} {
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names symbol_$index
    }
    set found [measure::log_values $path $names]
    set samples {}
    foreach name $names {
        lappend samples [dict get $found $name]
    }
    return $samples
}
