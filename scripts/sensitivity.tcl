namespace eval sensitivity {
    namespace export *
    variable bit_period 625e-6
    variable deviation 4800
    variable if_bandwidth 15e3
    variable seed 20261
    variable bits 10000
    variable error_limit 10
    variable chunk 1000
    variable boltzmann 1.380649e-23
}

# bit pattern

# Bits from a fixed-seed linear congruential generator, taken from bit 16
# of the state. The state after the last bit is returned with them, so a
# long record can be made in pieces.
proc sensitivity::pattern {count state} {
    if {![string is entier -strict $count] || $count < 1} {
        error "sensitivity: bit count $count is not a positive integer"
    }
    if {![string is entier -strict $state] || $state < 0} {
        error "sensitivity: seed $state is not a non-negative integer"
    }
    set bits {}
    for {set index 0} {$index < $count} {incr index} {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        lappend bits [expr {($state >> 16) & 1}]
    }
    return [list $bits $state]
}

# dout samples

# The value at each bit centre, first being the first centre, read from a
# record by linear interpolation.
proc sensitivity::samples {times values first period count} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "sensitivity: [llength $times] times against [llength $values] values"
    }
    set last [expr {$first + ($count - 1) * $period}]
    if {$first < [lindex $times 0] || $last > [lindex $times end]} {
        error "sensitivity: bit centres $first to $last lie outside the record"
    }
    set samples {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend samples [measure::value_at $times $values [expr {$first + $bit * $period}]]
    }
    return $samples
}

proc sensitivity::check_pairs {samples pattern} {
    if {[llength $samples] != [llength $pattern] || ![llength $samples]} {
        error "sensitivity: [llength $samples] samples against a pattern of [llength $pattern]"
    }
    foreach sample $samples bit $pattern {
        if {$bit ni {0 1}} {
            error "sensitivity: pattern holds $bit"
        }
        if {![measure::is_finite $sample]} {
            error "sensitivity: sample $sample is no finite number"
        }
    }
}

# Every row of a record that lies in the settled part of a bit, from
# settle seconds after the bit's start to its end, with that bit's value.
# Bit n starts at lead plus n periods, and rows before the lead are left
# out. Returns {samples bits}.
proc sensitivity::bit_windows {times values pattern lead period settle} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "sensitivity: [llength $times] times against [llength $values] values"
    }
    set count [llength $pattern]
    if {[lindex $times end] < $lead + $count * $period} {
        error "sensitivity: the record ends before bit [expr {$count - 1}] does"
    }
    set samples {}
    set bits {}
    foreach time $times value $values {
        set bit [expr {int(floor(($time - $lead) / $period))}]
        if {$bit < 0 || $bit >= $count || $time - $lead - $bit * $period < $settle} {
            continue
        }
        lappend samples $value
        lappend bits [lindex $pattern $bit]
    }
    sensitivity::check_pairs $samples $bits
    return [list $samples $bits]
}

# Bits that fall on the wrong side of a fixed threshold. A 1 is the upper
# frequency and reads high at dout.
proc sensitivity::errors {samples pattern threshold} {
    sensitivity::check_pairs $samples $pattern
    set errors 0
    foreach sample $samples bit $pattern {
        incr errors [expr {($sample > $threshold) != $bit}]
    }
    return $errors
}

# Means of the samples of each bit value, as {low high}.
proc sensitivity::levels {samples pattern} {
    sensitivity::check_pairs $samples $pattern
    foreach bit {0 1} {
        set sum($bit) 0.0
        set count($bit) 0
    }
    foreach sample $samples bit $pattern {
        set sum($bit) [expr {$sum($bit) + $sample}]
        incr count($bit)
    }
    foreach bit {0 1} {
        if {!$count($bit)} {
            error "sensitivity: the pattern holds no $bit"
        }
    }
    return [list [expr {$sum(0) / $count(0)}] [expr {$sum(1) / $count(1)}]]
}

# Eye quality (mean of the 1s less mean of the 0s, over the sum of both
# standard deviations).
proc sensitivity::eye_q {samples pattern} {
    lassign [sensitivity::levels $samples $pattern] low high
    foreach bit {0 1} {
        set square($bit) 0.0
        set count($bit) 0
    }
    foreach sample $samples bit $pattern {
        set mean [expr {$bit ? $high : $low}]
        set square($bit) [expr {$square($bit) + ($sample - $mean) ** 2}]
        incr count($bit)
    }
    set spread 0.0
    foreach bit {0 1} {
        if {$count($bit) < 2} {
            error "sensitivity: fewer than two samples of $bit"
        }
        set spread [expr {$spread + sqrt($square($bit) / ($count($bit) - 1))}]
    }
    if {$spread == 0} {
        error "sensitivity: the samples have no spread"
    }
    return [expr {($high - $low) / $spread}]
}

# The sampling delay, of those given, at which the least 1 stands
# furthest above the greatest 0.
proc sensitivity::best_delay {times values centre period pattern delays} {
    set best {}
    foreach delay $delays {
        set samples [sensitivity::samples $times $values [expr {$centre + $delay}] $period [llength $pattern]]
        set ones {}
        set zeros {}
        foreach sample $samples bit $pattern {
            if {$bit} {
                lappend ones $sample
            } else {
                lappend zeros $sample
            }
        }
        if {![llength $ones] || ![llength $zeros]} {
            error "sensitivity: the pattern needs both bit values"
        }
        set opening [expr {[tcl::mathfunc::min {*}$ones] - [tcl::mathfunc::max {*}$zeros]}]
        if {$best eq {} || $opening > $best_opening} {
            set best $delay
            set best_opening $opening
        }
    }
    if {$best eq {} || $best_opening <= 0} {
        error "sensitivity: the eye is closed at every delay"
    }
    return [list $best $best_opening]
}

# noise scaling

# One-sided density of the thermal noise of a resistance, V/rtHz.
proc sensitivity::thermal_density {resistance celsius} {
    variable boltzmann
    if {![measure::is_finite $resistance] || $resistance <= 0} {
        error "sensitivity: resistance $resistance is not positive"
    }
    set kelvin [expr {$celsius + 273.15}]
    if {$kelvin <= 0} {
        error "sensitivity: $celsius C is below absolute zero"
    }
    return [expr {sqrt(4.0 * $boltzmann * $kelvin * $resistance)}]
}

# The rms of the samples of the noise generator that gives a one-sided
# density (V/rtHz) at low frequency. A real waveform spreads its power over
# both signs of frequency. Each rail of a complex envelope carries the
# passband's one-sided density, so the passband sees the same noise about
# the carrier.
proc sensitivity::sample_rms {density sample kind} {
    foreach value [list $density $sample] {
        if {![measure::is_finite $value] || $value < 0} {
            error "sensitivity: $value is not a non-negative number"
        }
    }
    if {$sample == 0} {
        error "sensitivity: the noise needs a sample interval"
    }
    switch -- $kind {
        real {return [expr {$density / sqrt(2.0 * $sample)}]}
        envelope {return [expr {$density / sqrt($sample)}]}
        default {error "sensitivity: noise kind $kind is neither real nor envelope"}
    }
}

# search

# One step of a bisection in the logarithm of the level. The bracket is
# {failing passing}. A level passes when its errors stay within the limit.
# Returns the new bracket.
proc sensitivity::narrow {bracket level errors limit} {
    lassign $bracket failing passing
    if {![measure::is_finite $errors] || $errors < 0} {
        error "sensitivity: error count $errors is not a count"
    }
    if {$failing ne {} && $passing ne {} && ($level <= $failing || $level >= $passing)} {
        error "sensitivity: level $level lies outside the bracket $failing to $passing"
    }
    if {$errors <= $limit} {
        return [list $failing $level]
    }
    return [list $level $passing]
}

# The next level to run: the geometric mean of a closed bracket, or a
# factor outside the end that is known.
proc sensitivity::next_level {bracket factor} {
    lassign $bracket failing passing
    if {$failing eq {} && $passing eq {}} {
        error "sensitivity: an empty bracket has no next level"
    }
    if {$failing eq {}} {
        return [expr {$passing / $factor}]
    }
    if {$passing eq {}} {
        return [expr {$failing * $factor}]
    }
    if {$failing >= $passing} {
        error "sensitivity: failing level $failing is not below passing level $passing"
    }
    return [expr {sqrt($failing * $passing)}]
}

# Whether a level lies near the sensitivity: its error count, projected
# over the whole bit count of a level, within a factor of ten of the limit.
# A failing level stops at its first error over the limit, so its count is
# scaled up from the bits it ran; a passing level ran them all.
proc sensitivity::near {errors bits total limit} {
    foreach {name value} [list errors $errors bits $bits total $total limit $limit] {
        if {![string is integer -strict $value] || $value < 0} {
            error "sensitivity: $name $value is not a count"
        }
    }
    if {$bits == 0 || $bits > $total || $limit == 0} {
        error "sensitivity: $errors errors in $bits of $total bits against a limit of $limit can't be projected"
    }
    set projected [expr {double($errors) * $total / $bits}]
    return [expr {$projected >= 0.1 * $limit && $projected <= 10.0 * $limit}]
}

# Whether a bracket is closed to the resolution: both ends known and their
# ratio no more than the resolution, within a part in 1e9 so that a step of
# exactly the resolution closes it.
proc sensitivity::closed {bracket resolution} {
    lassign $bracket failing passing
    if {$failing eq {} || $passing eq {}} {
        return 0
    }
    if {$failing >= $passing} {
        error "sensitivity: failing level $failing is not below passing level $passing"
    }
    return [expr {$passing / $failing <= $resolution * (1.0 + 1e-9)}]
}

# The level at which a monotonic figure reaches a target, by linear
# interpolation in the logarithm of the level between the two levels that
# straddle it. Levels are given in increasing order.
proc sensitivity::level_for {levels figures target} {
    if {[llength $levels] != [llength $figures] || [llength $levels] < 2} {
        error "sensitivity: [llength $levels] levels against [llength $figures] figures"
    }
    foreach level $levels figure $figures {
        if {![measure::is_finite $level] || $level <= 0 || ![measure::is_finite $figure]} {
            error "sensitivity: level $level or figure $figure is not usable"
        }
    }
    for {set index 1} {$index < [llength $levels]} {incr index} {
        set low [lindex $levels [expr {$index - 1}]]
        set high [lindex $levels $index]
        set below [lindex $figures [expr {$index - 1}]]
        set above [lindex $figures $index]
        if {$high <= $low} {
            error "sensitivity: levels are not in increasing order"
        }
        if {($below - $target) * ($above - $target) <= 0 && $above != $below} {
            set share [expr {double($target - $below) / ($above - $below)}]
            return [expr {exp(log($low) + $share * (log($high) - log($low)))}]
        }
    }
    error "sensitivity: no two levels straddle $target"
}

# The envelope's noise scale at a level, by linear interpolation in the
# logarithms of level and scale between the calibration levels, and held at
# the nearer end outside them.
proc sensitivity::scale_at {levels scales level} {
    if {[llength $levels] != [llength $scales] || ![llength $levels]} {
        error "sensitivity: [llength $levels] calibration levels against [llength $scales] scales"
    }
    foreach value [concat $levels $scales [list $level]] {
        if {![measure::is_finite $value] || $value <= 0} {
            error "sensitivity: $value is not a positive number"
        }
    }
    for {set index 1} {$index < [llength $levels]} {incr index} {
        if {[lindex $levels $index] <= [lindex $levels [expr {$index - 1}]]} {
            error "sensitivity: calibration levels are not in increasing order"
        }
    }
    if {$level <= [lindex $levels 0]} {
        return [lindex $scales 0]
    }
    if {$level >= [lindex $levels end]} {
        return [lindex $scales end]
    }
    set index [lsearch -sorted -real -bisect $levels $level]
    set low [lindex $levels $index]
    set high [lindex $levels [expr {$index + 1}]]
    set share [expr {log($level / $low) / log($high / $low)}]
    set below [lindex $scales $index]
    set above [lindex $scales [expr {$index + 1}]]
    return [expr {exp(log($below) + $share * log($above / $below))}]
}
