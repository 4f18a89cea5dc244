namespace eval measure {
    namespace export *
}

# table reading

proc measure::is_finite {text} {
    return [expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}]
}

# Reads a file written by ngspice's wrdata with wr_singlescale and
# wr_vecnames set: one header line of names, then rows of numbers.
# Returns a dict of name -> list of values.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no readable file $path"
    }
    set stream [open $path r]
    set lines [split [string trim [read $stream]] "\n"]
    close $stream
    if {[llength $lines] < 3} {
        error "measure: $path holds fewer than two rows of data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure: $path has no header of vector names"
        }
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "measure: $path line $row has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names field $fields {
            if {![measure::is_finite $field]} {
                error "measure: $path line $row has a field that is no finite number: $field"
            }
            dict lappend table $name $field
        }
    }
    return $table
}

# The column whose name matches the pattern, in lower case.
proc measure::column {table pattern} {
    set found [lsearch -all -inline [string tolower [dict keys $table]] [string tolower $pattern]]
    if {[llength $found] != 1} {
        error "measure: [llength $found] columns match $pattern in [dict keys $table]"
    }
    foreach name [dict keys $table] {
        if {[string tolower $name] eq [lindex $found 0]} {
            return [dict get $table $name]
        }
    }
}

# window averages

# Time average of a sampled waveform between start and stop, by the
# trapezoidal rule on the simulator's own (uneven) time points.
proc measure::window_mean {times values start stop} {
    if {$stop <= $start} {
        error "measure: empty window $start to $stop"
    }
    if {[lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "measure: window $start to $stop lies outside the record [lindex $times 0] to [lindex $times end]"
    }
    set area 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {} && $time > $start && $previous_time < $stop} {
            set left [expr {max($previous_time, $start)}]
            set right [expr {min($time, $stop)}]
            set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
            set at_left [expr {$previous_value + $slope * ($left - $previous_time)}]
            set at_right [expr {$previous_value + $slope * ($right - $previous_time)}]
            set area [expr {$area + 0.5 * ($at_left + $at_right) * ($right - $left)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [expr {$area / ($stop - $start)}]
}

# Mean over the last whole number of carrier periods that fits
# after start.
proc measure::periods_mean {times values start frequency} {
    set period [expr {1.0 / $frequency}]
    set count [expr {int(([lindex $times end] - $start) / $period)}]
    if {$count < 1} {
        error "measure: less than one period of $frequency Hz after $start"
    }
    set stop [lindex $times end]
    return [measure::window_mean $times $values [expr {$stop - $count * $period}] $stop]
}

# crossings and duty cycle

# Times at which the waveform crosses the level, with linear
# interpolation, as a list of {time rise|fall}.
proc measure::crossings {times values level} {
    set found {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {}} {
            set below_before [expr {$previous_value < $level}]
            set below_now [expr {$value < $level}]
            if {$below_before != $below_now} {
                set at [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
                lappend found [list $at [expr {$below_now ? "fall" : "rise"}]]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# Mean high time over mean period, in percent, from the first rising
# crossing after start to the last rising crossing, over at least
# minimum whole periods.
proc measure::duty {times values level start minimum} {
    set edges {}
    foreach edge [measure::crossings $times $values $level] {
        if {[lindex $edge 0] >= $start} {
            lappend edges $edge
        }
    }
    while {[llength $edges] && [lindex $edges 0 1] ne "rise"} {
        set edges [lrange $edges 1 end]
    }
    while {[llength $edges] && [lindex $edges end 1] ne "rise"} {
        set edges [lrange $edges 0 end-1]
    }
    set periods [expr {max(0, [llength $edges] - 1) / 2}]
    if {$periods < $minimum} {
        error "measure: $periods whole periods after $start, fewer than $minimum"
    }
    set high 0.0
    for {set index 0} {$index < [llength $edges] - 1} {incr index 2} {
        lassign [lindex $edges $index] rise rise_kind
        lassign [lindex $edges [expr {$index + 1}]] fall fall_kind
        if {$rise_kind ne "rise" || $fall_kind ne "fall"} {
            error "measure: crossings do not alternate near $rise"
        }
        set high [expr {$high + $fall - $rise}]
    }
    set span [expr {[lindex $edges end 0] - [lindex $edges 0 0]}]
    return [expr {100.0 * $high / $span}]
}

# straight-line fit

# Least-squares slope and intercept of ys against xs.
proc measure::fit {xs ys} {
    set count [llength $xs]
    if {$count < 3 || $count != [llength $ys]} {
        error "measure: a fit needs three or more pairs, got $count x and [llength $ys] y"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "measure: every x is the same"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Largest residual from the fitted line, in percent of the line's
# change over the span of xs.
proc measure::nonlinearity {xs ys} {
    lassign [measure::fit $xs $ys] slope intercept
    set span [expr {abs($slope) * ([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs])}]
    if {$span == 0} {
        error "measure: the fitted line is flat, so nonlinearity has no scale"
    }
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - $slope * $x - $intercept))}]
    }
    return [expr {100.0 * $worst / $span}]
}

# bit slicing

# The waveform at each bit centre (first centre, then every bit period).
proc measure::bit_samples {times values first period count} {
    set samples {}
    for {set bit 0} {$bit < $count} {incr bit} {
        set at [expr {$first + $bit * $period}]
        if {$at < [lindex $times 0] || $at > [lindex $times end]} {
            error "measure: bit centre $at lies outside the record"
        }
        lappend samples [measure::value_at $times $values $at]
    }
    return $samples
}

proc measure::mean {values} {
    if {![llength $values]} {
        error "measure: no values to average"
    }
    foreach value $values {
        if {![measure::is_finite $value]} {
            error "measure: $value is no finite number"
        }
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Slices the bit-centre samples at their mean. A higher level is a 1.
proc measure::slice {times values first period count} {
    set samples [measure::bit_samples $times $values $first $period $count]
    set threshold [measure::mean $samples]
    set bits {}
    foreach sample $samples {
        lappend bits [expr {$sample > $threshold ? 1 : 0}]
    }
    return $bits
}

# Least distance of a bit-centre sample from the slicing level (their
# mean), taken on the side of the bit it should be. A bit sliced wrong
# gives a negative figure.
proc measure::eye_opening {samples pattern} {
    if {[llength $samples] != [llength $pattern]} {
        error "measure: [llength $samples] samples against a pattern of [llength $pattern]"
    }
    set threshold [measure::mean $samples]
    set least {}
    foreach sample $samples expected $pattern {
        if {$expected ni {0 1}} {
            error "measure: pattern holds $expected"
        }
        set margin [expr {$expected ? $sample - $threshold : $threshold - $sample}]
        if {$least eq {} || $margin < $least} {
            set least $margin
        }
    }
    return $least
}

proc measure::value_at {times values at} {
    set index [lsearch -sorted -real -bisect $times $at]
    if {$index < 0 || $index >= [llength $times] - 1} {
        return [lindex $values [expr {max(0, $index)}]]
    }
    set left [lindex $times $index]
    set right [lindex $times [expr {$index + 1}]]
    set low [lindex $values $index]
    set high [lindex $values [expr {$index + 1}]]
    return [expr {$low + ($high - $low) * ($at - $left) / ($right - $left)}]
}

proc measure::bit_errors {bits pattern} {
    if {[llength $bits] != [llength $pattern]} {
        error "measure: [llength $bits] bits against a pattern of [llength $pattern]"
    }
    set errors 0
    foreach bit $bits expected $pattern {
        if {$expected ni {0 1}} {
            error "measure: pattern holds $expected"
        }
        incr errors [expr {$bit != $expected}]
    }
    return $errors
}

# log reading

# Values printed as 'name = number' in an ngspice log, as a dict of
# lower-case name -> last value. A name printed as failed is an error.
proc measure::log_values {path names} {
    if {![file readable $path]} {
        error "measure: no readable log $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} {
            set name [string tolower $name]
            if {$name in $names} {
                if {![measure::is_finite $value]} {
                    error "measure: $path gives $name as $value"
                }
                dict set found $name $value
            }
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "measure: $path prints no value of $name"
        }
    }
    return $found
}

# The value of largest magnitude, sign kept.
proc measure::worst_magnitude {values} {
    if {![llength $values]} {
        error "measure: no values to choose from"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {![measure::is_finite $value]} {
            error "measure: $value is no finite number"
        }
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# settling of the duty cycle

# Duty cycle of each whole period, from one rising crossing to the
# next, as a list of {rise_time percent}.
proc measure::period_duties {times values level} {
    set edges [measure::crossings $times $values $level]
    while {[llength $edges] && [lindex $edges 0 1] ne "rise"} {
        set edges [lrange $edges 1 end]
    }
    set duties {}
    for {set index 0} {$index + 2 < [llength $edges]} {incr index 2} {
        lassign [lindex $edges $index] rise rise_kind
        lassign [lindex $edges [expr {$index + 1}]] fall fall_kind
        lassign [lindex $edges [expr {$index + 2}]] next next_kind
        if {$rise_kind ne "rise" || $fall_kind ne "fall" || $next_kind ne "rise"} {
            error "measure: crossings do not alternate near $rise"
        }
        lappend duties [list $rise [expr {100.0 * ($fall - $rise) / ($next - $rise)}]]
    }
    return $duties
}

# Time of the rising edge that opens the last unbroken run of periods
# whose duty cycle lies within low to high percent. The run must hold
# at least minimum periods and reach the end of the record.
proc measure::settle_time {times values level low high minimum} {
    set duties [measure::period_duties $times $values $level]
    if {![llength $duties]} {
        error "measure: no whole period in the record"
    }
    set run 0
    set start {}
    foreach entry [lreverse $duties] {
        lassign $entry rise percent
        if {$percent < $low || $percent > $high} {
            break
        }
        incr run
        set start $rise
    }
    if {$run < $minimum} {
        error "measure: the duty cycle is not settled, only $run periods within $low to $high % at the end of the record"
    }
    return $start
}

# static offset sweeps

# Index of the point whose offset lies nearest zero.
proc measure::zero_index {offsets} {
    if {[llength $offsets] < 3} {
        error "measure: an offset sweep needs at least three points"
    }
    set best 0
    set index 0
    foreach offset $offsets {
        if {abs($offset) < abs([lindex $offsets $best])} {
            set best $index
        }
        incr index
    }
    return $best
}

# Offset on one side of zero (direction 1 or -1) at which the gain has
# fallen 3 dB below its value at zero, by linear interpolation between
# the two points that enclose it. The sweep must be in ascending order.
proc measure::edge_3db {offsets gains direction} {
    set zero [measure::zero_index $offsets]
    for {set index 1} {$index < [llength $offsets]} {incr index} {
        if {[lindex $offsets $index] <= [lindex $offsets [expr {$index - 1}]]} {
            error "measure: the offsets do not ascend at point $index"
        }
    }
    set reference [lindex $gains $zero]
    if {$reference <= 0} {
        error "measure: no gain at zero offset"
    }
    set target [expr {$reference / sqrt(2.0)}]
    set previous $zero
    for {set index [expr {$zero + $direction}]} {$index >= 0 && $index < [llength $offsets]} {incr index $direction} {
        set gain [lindex $gains $index]
        if {$gain <= $target} {
            set x0 [lindex $offsets $previous]
            set x1 [lindex $offsets $index]
            set g0 [lindex $gains $previous]
            set edge [expr {$x0 + ($x1 - $x0) * ($g0 - $target) / ($g0 - $gain)}]
            return [expr {abs($edge - [lindex $offsets $zero])}]
        }
        set previous $index
    }
    error "measure: the gain does not fall 3 dB within the sweep on the [expr {$direction > 0 ? {positive} : {negative}}] side"
}

# The smaller of the two 3 dB edges.
proc measure::cancellation_range {offsets gains} {
    set upper [measure::edge_3db $offsets $gains 1]
    set lower [measure::edge_3db $offsets $gains -1]
    return [expr {min($upper, $lower)}]
}

# Largest magnitude of the chord gain from the zero point, over the points
# whose input lies at least minimum away from it.
proc measure::chord_gain {inputs outputs minimum} {
    set zero [measure::zero_index $inputs]
    set input0 [lindex $inputs $zero]
    set output0 [lindex $outputs $zero]
    set worst {}
    foreach input $inputs output $outputs {
        if {abs($input - $input0) < $minimum} {
            continue
        }
        set chord [expr {abs(($output - $output0) / ($input - $input0))}]
        if {$worst eq {} || $chord > $worst} {
            set worst $chord
        }
    }
    if {$worst eq {}} {
        error "measure: no point lies $minimum or more from zero"
    }
    return $worst
}

# An operating point reached only by ngspice's transient fallback leaves the
# stored levels wherever the ramp put them, so such a run gives no figure.
proc measure::require_direct_op {log_path} {
    if {![file readable $log_path]} {
        error "measure: no readable simulator log $log_path"
    }
    set stream [open $log_path r]
    set text [read $stream]
    close $stream
    if {[string first "Transient op started" $text] >= 0} {
        error "measure: an operating point fell back to a transient one in $log_path"
    }
}
