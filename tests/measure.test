package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts fsk2.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# A sampled waveform on an uneven time grid, from a Tcl expression of t.
proc waveform {body stop step} {
    set times {}
    set values {}
    set t 0.0
    set index 0
    while {$t <= $stop} {
        lappend times $t
        lappend values [apply [list t [list expr $body]] $t]
        incr index
        set t [expr {$t + $step * (1.0 + 0.3 * ($index % 3))}]
    }
    return [list $times $values]
}

proc write_table {path names columns} {
    set stream [open $path w]
    puts $stream " [join $names {  }]"
    set rows [llength [lindex $columns 0]]
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        foreach column $columns {
            lappend line [format %.9e [lindex $column $row]]
        }
        puts $stream " [join $line {  }]"
    }
    close $stream
}

proc run_post {script folder {vdd 1.2}} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) $vdd
    return [exec tclsh [file join $::here .. scripts $script] 2>@1]
}

# reading tables

test table-ok {a well-formed table is read by name} -body {
    set table [measure::read_table [file join $cases table_ok.txt]]
    list [measure::column $table time] [measure::column $table v(xtop.lop)]
} -result {{0.0e+00 1.0e-06 2.0e-06} {0.1 0.2 0.3}}

test table-missing {a missing file fails} -body {
    measure::read_table [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result "*no readable file*"

test table-extra-field {a row with an extra field fails} -body {
    measure::read_table [file join $cases table_extra_field.txt]
} -returnCodes error -match glob -result "*line 3 has 3 fields*"

test table-nan {a nan in the data fails} -body {
    measure::read_table [file join $cases table_nan.txt]
} -returnCodes error -match glob -result "*no finite number*"

test table-no-header {a table without vector names fails} -body {
    measure::read_table [file join $cases table_no_header.txt]
} -returnCodes error -match glob -result "*no header*"

test column-absent {asking for a vector that is not there fails} -body {
    measure::column [measure::read_table [file join $cases table_ok.txt]] v(dout)
} -returnCodes error -match glob -result "*0 columns match*"

# averages

test periods-mean-ripple {the mean of a level with a large ripple is the level} -body {
    lassign [waveform {0.3 + 0.1 * sin(2 * acos(-1) * 910e3 * $t)} 50e-6 5e-9] times values
    near [measure::periods_mean $times $values 10e-6 455e3] 0.3 1e-5
} -result 1

test periods-mean-ramp {the mean of a ramp over a known window} -body {
    # over the last two 5 us periods of a 1 V per 20 us ramp, the mean is 0.75
    lassign [waveform {$t / 20e-6} 20.0001e-6 7e-9] times values
    near [measure::periods_mean $times $values 9e-6 200e3] 0.75 1e-3
} -result 1

test window-outside {a window past the record fails} -body {
    measure::window_mean {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result "*outside the record*"

test periods-too-short {less than one period fails} -body {
    measure::periods_mean {0 1e-6 2e-6} {0 0 0} 0 100e3
} -returnCodes error -match glob -result "*less than one period*"

# duty cycle

test duty-square {a 30 % square wave gives 30 %} -body {
    lassign [waveform {fmod($t, 2.2e-6) < 0.66e-6 ? 1.2 : 0.0} 40e-6 5e-9] times values
    near [measure::duty $times $values 0.6 15e-6 10] 30.0 0.5
} -result 1

test duty-inverted {the inverted wave gives 70 %, so a swapped edge shows} -body {
    lassign [waveform {fmod($t, 2.2e-6) < 0.66e-6 ? 0.0 : 1.2} 40e-6 5e-9] times values
    near [measure::duty $times $values 0.6 15e-6 10] 70.0 0.5
} -result 1

test duty-offset-sine {a sine on an offset gives 50 + asin(offset) / pi} -body {
    lassign [waveform {0.2 + sin(2 * acos(-1) * 455e3 * $t)} 40e-6 4e-9] times values
    near [measure::duty $times $values 0.0 15e-6 10] [expr {50 + 100 * asin(0.2) / acos(-1)}] 0.2
} -result 1

test duty-few-periods {fewer periods than asked for fails} -body {
    lassign [waveform {fmod($t, 2.2e-6) < 1.1e-6 ? 1.2 : 0.0} 20e-6 5e-9] times values
    measure::duty $times $values 0.6 15e-6 10
} -returnCodes error -match glob -result "*fewer than 10*"

test duty-flat {a wave that never crosses fails} -body {
    lassign [waveform {0.1} 40e-6 5e-9] times values
    measure::duty $times $values 0.6 15e-6 10
} -returnCodes error -match glob -result "*0 whole periods*"

# straight-line fit

test fit-known-line {slope and intercept of 2 x + 1} -body {
    lassign [measure::fit {-6 -3 0 3 6} {-11 -5 1 7 13}] slope intercept
    list [near $slope 2 1e-12] [near $intercept 1 1e-12]
} -result {1 1}

test fit-negative-slope {a falling line keeps its sign} -body {
    lindex [measure::fit {-6 -3 0 3 6} {18 9 0 -9 -18}] 0
} -result -3.0

test fit-short {two points are not enough} -body {
    measure::fit {0 1} {0 1}
} -returnCodes error -match glob -result "*three or more*"

test fit-unequal {unequal lists fail} -body {
    measure::fit {0 1 2} {0 1}
} -returnCodes error -match glob -result "*3 x and 2 y*"

test nonlinearity-known {a bump of 1 on a slope of 10 over 4 units is 2 %} -body {
    near [measure::nonlinearity {-2 -1 0 1 2} {-20 -10 1 10 20}] 2.0 1e-9
} -result 1

test nonlinearity-straight {a straight line has none} -body {
    near [measure::nonlinearity {-6 -3 0 3 6} {0.21 0.255 0.3 0.345 0.39}] 0.0 1e-9
} -result 1

test nonlinearity-flat {a flat line has no scale and fails} -body {
    measure::nonlinearity {-6 -3 0 3 6} {0.3 0.3 0.3 0.3 0.3}
} -returnCodes error -match glob -result "*flat*"

# bit slicing

proc bit_wave {bits period latency} {
    set times {}
    set values {}
    set stop [expr {([llength $bits] + 1) * $period}]
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $period / 37.0}]} {
        set index [expr {int(($t - $latency) / $period)}]
        set bit [expr {$index >= 0 && $index < [llength $bits] ? [lindex $bits $index] : 0}]
        lappend times $t
        lappend values [expr {0.3 + ($bit ? 0.05 : -0.05) + 0.01 * sin(1e6 * $t)}]
    }
    return [list $times $values]
}

test slice-pattern {a clean record slices back to its pattern} -body {
    set pattern {0 1 1 1 0 0 1 0 1 1 0 0}
    lassign [bit_wave $pattern 312.5e-6 40e-6] times values
    set bits [measure::slice $times $values [expr {0.5 * 312.5e-6 + 40e-6}] 312.5e-6 12]
    measure::bit_errors $bits $pattern
} -result 0

test slice-inverted {an inverted record gives every bit wrong} -body {
    set pattern {0 1 1 1 0 0 1 0 1 1 0 0}
    lassign [bit_wave $pattern 312.5e-6 40e-6] times values
    set inverted [lmap value $values {expr {0.6 - $value}}]
    measure::bit_errors [measure::slice $times $inverted [expr {0.5 * 312.5e-6 + 40e-6}] 312.5e-6 12] $pattern
} -result 12

test slice-outside {a bit centre past the record fails} -body {
    measure::slice {0 1e-3} {0 1} 0.5e-3 1e-3 3
} -returnCodes error -match glob -result "*outside the record*"

test bit-errors-length {a pattern of another length fails} -body {
    measure::bit_errors {0 1 1} {0 1}
} -returnCodes error -match glob -result "*3 bits against a pattern of 2*"

test bit-errors-garbled {a pattern holding other symbols fails} -body {
    measure::bit_errors {0 1} {0 2}
} -returnCodes error -match glob -result "*pattern holds 2*"

test eye-known {the least margin from the mean level is the weakest bit's} -body {
    # the mean is 0.295, so the margins are 45, 65, 35 and 55 mV
    near [measure::eye_opening {0.25 0.36 0.33 0.24} {0 1 1 0}] 0.035 1e-12
} -result 1

test eye-both-orders {the weakest bit wins first or last, a one or a zero} -body {
    list [near [measure::eye_opening {0.33 0.36 0.25 0.24} {1 1 0 0}] 0.035 1e-12] \
         [near [measure::eye_opening {0.24 0.25 0.36 0.33} {0 0 1 1}] 0.035 1e-12] \
         [near [measure::eye_opening {0.27 0.36 0.34 0.23} {0 1 1 0}] 0.03 1e-12] \
         [near [measure::eye_opening {0.23 0.34 0.36 0.27} {0 1 1 0}] 0.03 1e-12]
} -result {1 1 1 1}

test eye-wrong-bit {a bit on the wrong side of the level gives a negative opening} -body {
    near [measure::eye_opening {0.25 0.36 0.28 0.31} {0 1 1 0}] -0.02 1e-12
} -result 1

test eye-length {samples and pattern of unequal length fail} -body {
    measure::eye_opening {0.25 0.36 0.33} {0 1 1 0}
} -returnCodes error -match glob -result "*3 samples against a pattern of 4*"

test eye-garbled-pattern {a pattern holding other symbols fails} -body {
    measure::eye_opening {0.25 0.36} {0 x}
} -returnCodes error -match glob -result "*pattern holds x*"

test eye-garbled-sample {a sample that is no number fails} -body {
    measure::eye_opening {0.25 nan} {0 1}
} -returnCodes error -match glob -result "*no finite number*"

test eye-empty {no samples fail} -body {
    measure::eye_opening {} {}
} -returnCodes error -match glob -result "*no values*"

test bit-samples-known {bit centres are read between the simulator's points} -body {
    measure::bit_samples {0 1 2 3 4} {0 10 20 30 40} 0.5 1.5 3
} -result {5.0 20.0 35.0}

# worst of several

test worst-both-orders {the largest magnitude wins in either order} -body {
    list [measure::worst_magnitude {1.5 -3.0}] [measure::worst_magnitude {-3.0 1.5}] \
         [measure::worst_magnitude {2.0 -1.0}] [measure::worst_magnitude {-1.0 2.0}]
} -result {-3.0 -3.0 2.0 2.0}

test worst-empty {no values fails} -body {
    measure::worst_magnitude {}
} -returnCodes error -match glob -result "*no values*"

test worst-garbled {a value that is no number fails} -body {
    measure::worst_magnitude {1.0 abc}
} -returnCodes error -match glob -result "*no finite number*"

# log values

test log-values {printed values are read, with at= text after them} -body {
    measure::log_values [file join $cases log_values.txt] {kd_mv_per_khz gain_db}
} -result {kd_mv_per_khz 1.5e+01 gain_db 6.5e+01}

test log-failed {a measure printed as failed is an error} -body {
    measure::log_values [file join $cases log_values.txt] {flow_khz}
} -returnCodes error -match glob -result "*gives flow_khz as failed*"

test log-absent {a value never printed is an error} -body {
    measure::log_values [file join $cases log_values.txt] {fhigh_mhz}
} -returnCodes error -match glob -result "*prints no value of fhigh_mhz*"

# fsk source

test fsk2-phase-sign {a 1 advances the phase at the deviation, a 0 retards it} -body {
    set points [fsk2::phase_points {1 0}]
    set step [expr {2 * acos(-1) * 10e3 * 312.5e-6}]
    list [near [lindex $points 3] $step 1e-6] [near [lindex $points 5] 0 1e-6] [near [lindex $points 7] [expr {-$step}] 1e-6]
} -result {1 1 1}

test fsk2-lead-in {a short first bit ends at its own length and advances the phase in proportion} -body {
    set points [fsk2::phase_points {1 0} 125e-6]
    set step [expr {2 * acos(-1) * 10e3 * 125e-6}]
    list [near [lindex $points 2] 125e-6 1e-12] [near [lindex $points 3] $step 1e-6] [near [lindex $points 4] 437.5e-6 1e-12]
} -result {1 1 1}

test fsk2-contexts {the pattern holds every three-bit context} -body {
    set found {}
    for {set index 0} {$index + 3 <= [llength $fsk2::pattern]} {incr index} {
        dict incr found [join [lrange $fsk2::pattern $index [expr {$index + 2}]] {}]
    }
    lsort [dict keys $found]
} -result {000 001 010 011 100 101 110 111}

test fsk2-balance {the pattern holds as many ones as zeros, so the mean sits mid-eye} -body {
    expr {2 * [tcl::mathop::+ {*}$fsk2::pattern] == [llength $fsk2::pattern]}
} -result 1

test fsk2-deck-length {the deck's transient stops with the record} -body {
    set stream [open [file join $here .. benches fsk2.sp] r]
    set deck [read $stream]
    close $stream
    if {![regexp -line {^\s*tran\s+(\S+)\s+(\S+)} $deck -> step stop]} {
        error "no tran line in the fsk2 deck"
    }
    set stop [string map {m e-3 u e-6 n e-9} $stop]
    set step [string map {m e-3 u e-6 n e-9} $step]
    list [near $stop [fsk2::record_length] 1e-9] [expr {$step <= 0.01 / $fsk2::carrier}]
} -result {1 1}

test fsk2-source-amplitude {the source card carries the amplitude and carrier} -body {
    fsk2::source_card 200e-6
} -match glob -result "*bsig sp sn v = 200e-6 \\* sin(6.283185307179586 \\* 455000 \\* time*"

# post scripts

test post-duty {the duty post prints the duty of a 30 % record} -setup {
    set folder [makeDirectory post_duty]
    lassign [waveform {fmod($t, 2.2e-6) < 0.66e-6 ? 1.2 : 0.0} 40e-6 5e-9] times values
    write_table [file join $folder duty_lop] {time v(xtop.lop)} [list $times $values]
    makeFile "Note: Starting dynamic gmin stepping\nInitial Transient Solution\n" run.log $folder
} -body {
    run_post post_duty.tcl $folder
} -cleanup {
    removeDirectory post_duty
} -match regexp -result {duty_pct = (29\.[5-9]|30\.[0-4])\d*}

test post-duty-fallback {the duty post fails on a run whose operating point fell back} -setup {
    set folder [makeDirectory post_duty_fallback]
    lassign [waveform {fmod($t, 2.2e-6) < 1.1e-6 ? 1.2 : 0.0} 40e-6 5e-9] times values
    write_table [file join $folder duty_lop] {time v(xtop.lop)} [list $times $values]
    makeFile "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n" run.log $folder
} -body {
    run_post post_duty.tcl $folder
} -cleanup {
    removeDirectory post_duty_fallback
} -returnCodes error -match glob -result "*fell back to a transient one*"

test post-duty-missing {the duty post fails without its record} -setup {
    set folder [makeDirectory post_duty_empty]
    makeFile "Initial Transient Solution\n" run.log $folder
} -body {
    run_post post_duty.tcl $folder
} -cleanup {
    removeDirectory post_duty_empty
} -returnCodes error -match glob -result "*no readable file*"

test post-duty-no-log {the duty post fails without the simulator log} -setup {
    set folder [makeDirectory post_duty_no_log]
    lassign [waveform {fmod($t, 2.2e-6) < 1.1e-6 ? 1.2 : 0.0} 40e-6 5e-9] times values
    write_table [file join $folder duty_lop] {time v(xtop.lop)} [list $times $values]
} -body {
    run_post post_duty.tcl $folder
} -cleanup {
    removeDirectory post_duty_no_log
} -returnCodes error -match glob -result "*no readable simulator log*"

proc discriminator_records {folder offsets slope} {
    foreach offset $offsets {
        set frequency [expr {455e3 + $offset}]
        set body [format {0.3 + %g * %g + 0.02 * sin(4 * acos(-1) * %g * $t)} $slope [expr {$offset / 1000.0}] $frequency]
        lassign [waveform $body 200e-6 11e-9] times dout
        set pdp [lmap value $dout {expr {$value + 0.001}}]
        write_table [file join $folder carrier_$offset] {time v(dout) v(xtop.pdp)} [list $times $dout $pdp]
    }
    makeFile "Note: Starting dynamic gmin stepping\nInitial Transient Solution\n" run.log $folder
}

test post-discriminator {a line of 15 mv/khz gives 15 and no nonlinearity} -setup {
    set folder [makeDirectory post_disc]
    discriminator_records $folder {-6000 -3000 0 3000 6000} 0.015
} -body {
    set printed [run_post post_discriminator.tcl $folder]
    regexp {kd_mv_per_khz = (\S+)} $printed -> kd
    regexp {nonlin_pct = (\S+)} $printed -> nonlin
    list [near $kd 15.0 0.05] [expr {$nonlin < 0.5}]
} -cleanup {
    removeDirectory post_disc
} -result {1 1}

test post-discriminator-falling {a falling curve gives a negative constant} -setup {
    set folder [makeDirectory post_disc_falling]
    discriminator_records $folder {-6000 -3000 0 3000 6000} -0.012
} -body {
    regexp {kd_mv_per_khz = (\S+)} [run_post post_discriminator.tcl $folder] -> kd
    near $kd -12.0 0.05
} -cleanup {
    removeDirectory post_disc_falling
} -result 1

test post-discriminator-fallback {the discriminator post fails on a run whose operating point fell back} -setup {
    set folder [makeDirectory post_disc_fallback]
    discriminator_records $folder {-6000 -3000 0 3000 6000} 0.015
    makeFile "Initial Transient Solution\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n" run.log $folder
} -body {
    run_post post_discriminator.tcl $folder
} -cleanup {
    removeDirectory post_disc_fallback
} -returnCodes error -match glob -result "*fell back to a transient one*"

# dout and the filtered pdp at -10 and +10 kHz, dout offset from it by
# the given volts at each carrier
proc deviation_records {folder errors} {
    foreach offset {-10000 10000} error $errors {
        set frequency [expr {455e3 + $offset}]
        set level [expr {0.3 + 0.015 * $offset / 1000.0}]
        set body [format {%g + 0.02 * sin(4 * acos(-1) * %g * $t)} $level $frequency]
        lassign [waveform $body 200e-6 11e-9] times lp
        set dout [lmap value $lp {expr {$value + $error}}]
        write_table [file join $folder carrier_$offset] {time v(dout) v(xtop.xfilt.lp)} [list $times $dout $lp]
    }
    makeFile "Note: Starting dynamic gmin stepping\nInitial Transient Solution\n" run.log $folder
}

test post-deviation {errors of +3 and -5 mV read 5 mV in either order, and dout's span reads 292 and 308 mV} -setup {
    set first [makeDirectory post_dev_a]
    set second [makeDirectory post_dev_b]
    deviation_records $first {0.003 -0.005}
    deviation_records $second {-0.005 0.003}
} -body {
    set found {}
    foreach folder [list $first $second] span_expected {292.0 308.0} {
        set printed [run_post post_deviation.tcl $folder]
        regexp {buffer_error_mv = (\S+)} $printed -> error
        regexp {span_mv = (\S+)} $printed -> span
        lappend found [near $error 5.0 0.01] [near $span $span_expected 0.05]
    }
    set found
} -cleanup {
    removeDirectory post_dev_a
    removeDirectory post_dev_b
} -result {1 1 1 1}

test post-deviation-fallback {the deviation post fails on a run whose operating point fell back} -setup {
    set folder [makeDirectory post_dev_fallback]
    deviation_records $folder {0.003 -0.005}
    makeFile "Note: Transient op started\nNote: Transient op finished successfully\n" run.log $folder
} -body {
    run_post post_deviation.tcl $folder
} -cleanup {
    removeDirectory post_dev_fallback
} -returnCodes error -match glob -result "*fell back to a transient one*"

test post-deviation-missing {a missing carrier fails the deviation post} -setup {
    set folder [makeDirectory post_dev_short]
    deviation_records $folder {0.003 -0.005}
    file delete [file join $folder carrier_10000]
} -body {
    run_post post_deviation.tcl $folder
} -cleanup {
    removeDirectory post_dev_short
} -returnCodes error -match glob -result "*no readable file*"

test post-discriminator-missing {a missing carrier fails} -setup {
    set folder [makeDirectory post_disc_short]
    discriminator_records $folder {-6000 -3000 0 3000} 0.015
} -body {
    run_post post_discriminator.tcl $folder
} -cleanup {
    removeDirectory post_disc_short
} -returnCodes error -match glob -result "*not the carriers*"

proc fsk2_record {folder levels} {
    set count [llength $fsk2::pattern]
    set start [expr {$fsk2::lead_time + $fsk2::latency}]
    set times {}
    set values {}
    set stop [fsk2::record_length]
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 1.7e-6}]} {
        set index [expr {int(floor(($t - $start) / $fsk2::bit_period))}]
        set bit [expr {$index >= 0 && $index < $count ? [lindex $fsk2::pattern $index] : 0}]
        lappend times $t
        lappend values [lindex $levels $bit]
    }
    write_table [file join $folder fsk2_dout] {time v(dout)} [list $times $values]
}

test post-fsk2 {a clean record of 0.25 and 0.35 V reads no errors and a 50 mv eye} -setup {
    set folder [makeDirectory post_fsk2]
    fsk2_record $folder {0.25 0.35}
} -body {
    set printed [run_post post_fsk2.tcl $folder]
    regexp {bit_errors = (\S+)} $printed -> errors
    regexp {eye_mv = (\S+)} $printed -> eye
    list $errors [near $eye 50.0 0.01]
} -cleanup {
    removeDirectory post_fsk2
} -result {0 1}

test post-fsk2-inverted {an inverted record reads every bit wrong and a closed eye} -setup {
    set folder [makeDirectory post_fsk2_inverted]
    fsk2_record $folder {0.35 0.25}
} -body {
    set printed [run_post post_fsk2.tcl $folder]
    regexp {bit_errors = (\S+)} $printed -> errors
    regexp {eye_mv = (\S+)} $printed -> eye
    list [expr {$errors == [llength $fsk2::pattern]}] [near $eye -50.0 0.01]
} -cleanup {
    removeDirectory post_fsk2_inverted
} -result {1 1}

test post-fsk2-missing {the fsk2 post fails without its record} -setup {
    set folder [makeDirectory post_fsk2_empty]
} -body {
    run_post post_fsk2.tcl $folder
} -cleanup {
    removeDirectory post_fsk2_empty
} -returnCodes error -match glob -result "*no readable file*"

test post-fsk2-short {a record that stops before the last bit centre fails} -setup {
    set folder [makeDirectory post_fsk2_short]
    write_table [file join $folder fsk2_dout] {time v(dout)} {{0 1e-3 2e-3} {0.3 0.3 0.3}}
} -body {
    run_post post_fsk2.tcl $folder
} -cleanup {
    removeDirectory post_fsk2_short
} -returnCodes error -match glob -result "*outside the record*"

# bench times

test bench-times-known {a run written 10 s after its deck takes 10 s} -setup {
    set root [makeDirectory times]
    file mkdir [file join $root spec duty tt]
    set folder [file join $root spec duty tt]
    close [open [file join $folder run.sp] w]
    close [open [file join $folder run.log] w]
    file mtime [file join $folder run.sp] 1000000
    file mtime [file join $folder run.log] 1000010
} -body {
    namespace eval times {source [file join $::here .. scripts bench_times.tcl]}
    times::bench_table $root
} -cleanup {
    removeDirectory times
} -result {{duty 1 10 10}}

test bench-times-missing {a folder with no runs fails} -setup {
    set root [makeDirectory times_empty]
} -body {
    namespace eval times {source [file join $::here .. scripts bench_times.tcl]}
    times::bench_table $root
} -cleanup {
    removeDirectory times_empty
} -returnCodes error -match glob -result "*no folder*"

# duty cycle settling

test settle-known {a 30 % start that turns to 50 % at 50 us settles at 50 us} -body {
    lassign [waveform {fmod($t, 2.2e-6) < ($t < 50e-6 ? 0.66e-6 : 1.1e-6) ? 1.2 : 0.0} 150e-6 5e-9] times values
    near [measure::settle_time $times $values 0.6 45 55 20] 50.6e-6 2.3e-6
} -result 1

test settle-late {a 60 % start that turns to 48 % at 100 us settles at 100 us, not at half of it} -body {
    lassign [waveform {fmod($t, 2.2e-6) < ($t < 100e-6 ? 1.32e-6 : 1.056e-6) ? 1.2 : 0.0} 200e-6 5e-9] times values
    near [measure::settle_time $times $values 0.6 45 55 20] 101.2e-6 2.3e-6
} -result 1

test settle-reversed {48 % that turns to 60 % at 100 us is not settled} -body {
    lassign [waveform {fmod($t, 2.2e-6) < ($t < 100e-6 ? 1.056e-6 : 1.32e-6) ? 1.2 : 0.0} 200e-6 5e-9] times values
    measure::settle_time $times $values 0.6 45 55 20
} -returnCodes error -match glob -result "*not settled, only 0 periods*"

test settle-inverted {the inverted 30 % wave is 70 % and never settles} -body {
    lassign [waveform {fmod($t, 2.2e-6) < 0.66e-6 ? 0.0 : 1.2} 100e-6 5e-9] times values
    measure::settle_time $times $values 0.6 45 55 20
} -returnCodes error -match glob -result "*not settled*"

test settle-from-start {a wave in the window from its first period settles at its first rise} -body {
    lassign [waveform {fmod($t + 1.0e-6, 2.2e-6) < 1.1e-6 ? 1.2 : 0.0} 100e-6 5e-9] times values
    near [measure::settle_time $times $values 0.6 45 55 20] 1.2e-6 0.05e-6
} -result 1

test settle-flat {a wave that never crosses fails} -body {
    lassign [waveform {0.1} 100e-6 5e-9] times values
    measure::settle_time $times $values 0.6 45 55 20
} -returnCodes error -match glob -result "*no whole period*"

test post-powerup {the power-up post prints the settling time in microseconds} -setup {
    set folder [makeDirectory post_powerup]
    lassign [waveform {fmod($t, 2.2e-6) < ($t < 50e-6 ? 0.66e-6 : 1.1e-6) ? 1.2 : 0.0} 150e-6 5e-9] times values
    write_table [file join $folder powerup_lop] {time v(xtop.lop)} [list $times $values]
} -body {
    run_post post_powerup.tcl $folder
} -cleanup {
    removeDirectory post_powerup
} -match regexp -result {settle_us = (4[89]|5[0-3])\.\d\d}

test post-powerup-missing {the power-up post fails without its record} -setup {
    set folder [makeDirectory post_powerup_empty]
} -body {
    run_post post_powerup.tcl $folder
} -cleanup {
    removeDirectory post_powerup_empty
} -returnCodes error -match glob -result "*no readable file*"

cleanupTests
