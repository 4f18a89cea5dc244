package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts model.tcl]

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

# spice numbers

test number-suffixes {suffixes scale, and meg is not milli} -body {
    list [model::spice_number 1m] [model::spice_number 57.2k] [model::spice_number 1meg] [model::spice_number 120.15p] [model::spice_number 2.5e-3]
} -result {0.001 57200.0 1000000.0 1.2015e-10 0.0025}

test number-garbled {a word that is no number fails} -body {
    model::spice_number abc
} -returnCodes error -match glob -result "*no spice number*"

test netlist-values {tank elements and parameters are read from a netlist} -body {
    set board [file join $cases model_board.inc]
    list [model::netlist_value $board {^ltkp\s+\S+\s+\S+\s+(\S+)}] \
        [model::netlist_value $board {^rtkp\s+\S+\s+\S+\s+(\S+)}] \
        [model::netlist_value $board {^\.param\s.*\mcarrier=(\S+)}]
} -result {0.001 57200.0 455000.0}

test netlist-no-line {a value that the netlist lacks fails} -body {
    model::netlist_value [file join $cases model_board.inc] {^ctkp\s+\S+\s+\S+\s+(\S+)}
} -returnCodes error -match glob -result "*no line matching*"

test netlist-missing {a missing netlist fails} -body {
    model::netlist_value [file join $cases no_such_board.inc] {^ltkp\s+\S+\s+\S+\s+(\S+)}
} -returnCodes error -match glob -result "*no readable netlist*"

# 4-fsk pattern

test symbols-fixed {the pattern repeats for a seed and holds every symbol} -body {
    set first [model::symbols 64 $model::seed]
    set second [model::symbols 64 $model::seed]
    list [expr {$first eq $second}] [llength $first] [lsort -unique $first]
} -result {1 64 {0 1 2 3}}

test symbols-short {a pattern that misses a symbol fails} -body {
    model::symbols 2 $model::seed
} -returnCodes error -match glob -result "*gives no symbol*"

test phase-points {phase grows at the symbol's deviation, lead on the first} -body {
    set points [model::phase_points {3 0} $model::deviations 1e-3 0.5e-3]
    set pi [expr {acos(-1)}]
    list [near [lindex $points 2] 1.5e-3 1e-12] \
        [near [lindex $points 3] [expr {2 * $pi * 4800 * 1.5e-3}] 1e-6] \
        [near [lindex $points 5] [expr {2 * $pi * (4800 * 1.5e-3 - 4800 * 1e-3)}] 1e-6] \
        [llength $points]
} -result {1 1 1 8}

# level separation

test separation-known {least gap is the lowest upper sample less the highest lower one} -body {
    model::level_separation {0 1 2 3 0 1 2 3} {0.10 0.15 0.20 0.25 0.11 0.16 0.21 0.26}
} -match glob -result {0.03*}

test separation-worst-first {the smaller gap is picked when it comes first} -body {
    format %.3f [model::level_separation {0 1 2 3} {0.10 0.12 0.20 0.30}]
} -result {0.020}

test separation-worst-last {the smaller gap is picked when it comes last} -body {
    format %.3f [model::level_separation {0 1 2 3} {0.10 0.20 0.30 0.32}]
} -result {0.020}

test separation-scale {twice the levels give twice the gap} -body {
    format %.3f [model::level_separation {0 1 2 3} {0.20 0.30 0.40 0.50}]
} -result {0.100}

test separation-reversed {levels that fall with frequency give a negative gap} -body {
    format %.3f [model::level_separation {0 1 2 3} {0.40 0.30 0.20 0.10}]
} -result {-0.100}

test separation-missing-symbol {a record without one symbol fails} -body {
    model::level_separation {0 1 3} {0.1 0.2 0.4}
} -returnCodes error -match glob -result "*not both in the record*"

test separation-count {samples and symbols of unequal count fail} -body {
    model::level_separation {0 1 2 3} {0.1 0.2 0.3}
} -returnCodes error -match glob -result "*3 samples for 4 symbols*"

test separation-garbled {a sample that is no number fails} -body {
    model::level_separation {0 1 2 3} {0.1 0.2 nan 0.4}
} -returnCodes error -match glob -result "*no finite number*"

test samples-read {samples are read from the log in symbol order} -body {
    model::record_samples [file join $cases model_fsk4_ok.txt] 3
} -result {2.500000e-01 3.100000e-01 1.900000e-01}

test samples-missing {a log without one sample fails} -body {
    model::record_samples [file join $cases model_fsk4_missing.txt] 3
} -returnCodes error -match glob -result "*prints no value of symbol_1*"

test samples-garbled {a sample printed as nan fails} -body {
    model::record_samples [file join $cases model_fsk4_garbled.txt] 3
} -returnCodes error -match glob -result "*gives symbol_1 as nan*"

# demodulation constant

test kd-known {a line of 15 mV/kHz reads 15} -body {
    format %.4f [model::demodulation_constant {-6000 0 6000} {0.21 0.30 0.39}]
} -result {15.0000}

test kd-sign {levels that fall with frequency give a negative constant} -body {
    format %.4f [model::demodulation_constant {-6000 0 6000} {0.39 0.30 0.21}]
} -result {-15.0000}

test kd-garbled {a level that is no number fails} -body {
    model::demodulation_constant {-6000 0 6000} {0.21 nan 0.39}
} -returnCodes error -match glob -result "*no finite number*"

test kd-count {offsets and levels of unequal count fail} -body {
    model::demodulation_constant {-6000 0 6000} {0.21 0.30}
} -returnCodes error -match glob -result "*3 carrier offsets against 2 levels*"

test kd-one {a single carrier gives no slope} -body {
    model::demodulation_constant {6000} {0.39}
} -returnCodes error -match glob -result "*1 carrier offsets against 1 levels*"

test kd-two {two carriers give their chord, 15 mV/kHz, in either order} -body {
    list [format %.4f [model::demodulation_constant {-6000 6000} {0.21 0.39}]] \
        [format %.4f [model::demodulation_constant {6000 -6000} {0.39 0.21}]] \
        [format %.4f [model::demodulation_constant {-6000 6000} {0.39 0.21}]]
} -result {15.0000 15.0000 -15.0000}

test kd-two-unequal {two carriers 3 and 9 kHz apart read 10 and 20 mV/kHz, not their mean} -body {
    list [format %.4f [model::demodulation_constant {0 3000} {0.30 0.33}]] \
        [format %.4f [model::demodulation_constant {-3000 6000} {0.24 0.42}]]
} -result {10.0000 20.0000}

test kd-two-outer {the outer two of three even carriers give the three-point fit} -body {
    set three [model::demodulation_constant {-6000 0 6000} {0.20 0.31 0.38}]
    set two [model::demodulation_constant {-6000 6000} {0.20 0.38}]
    format %.6f [expr {$three - $two}]
} -result {0.000000}

test kd-two-same {two carriers at one frequency fail} -body {
    model::demodulation_constant {6000 6000} {0.30 0.39}
} -returnCodes error -match glob -result "*both carriers sit at*"

test error-both-ways {the error is the same above and below the reference} -body {
    list [format %.3f [model::error_pct 11.0 10.0]] [format %.3f [model::error_pct 9.0 10.0]] [format %.3f [model::error_pct 20.0 10.0]]
} -result {10.000 10.000 100.000}

test error-zero {a zero reference fails} -body {
    model::error_pct 1.0 0.0
} -returnCodes error -match glob -result "*zero reference*"

# tank phase

test phase-known {the phase of a sine on an uneven grid} -body {
    lassign [waveform {0.25 * sin(2 * acos(-1) * 455e3 * $t + 0.3) + 0.6} 40e-6 21e-9] times values
    format %.3f [model::fundamental_phase $times $values 455e3 10e-6]
} -result {0.300}

test phase-negative {a lagging sine reads a negative phase} -body {
    lassign [waveform {0.25 * sin(2 * acos(-1) * 455e3 * $t - 0.3)} 40e-6 21e-9] times values
    format %.3f [model::fundamental_phase $times $values 455e3 10e-6]
} -result {-0.300}

test phase-square {a square wave's fundamental keeps its phase} -body {
    lassign [waveform {sin(2 * acos(-1) * 455e3 * $t + 1.0) > 0 ? 1.2 : 0.0} 40e-6 5e-9] times values
    format %.2f [model::fundamental_phase $times $values 455e3 10e-6]
} -result {1.00}

test phase-short {a record shorter than two periods fails} -body {
    lassign [waveform {sin(2 * acos(-1) * 455e3 * $t)} 3e-6 21e-9] times values
    model::fundamental_phase $times $values 455e3 1e-6
} -returnCodes error -match glob -result "*fewer than two periods*"

test slope-known {a phase that falls 88 mrad over 1 kHz} -body {
    format %.4e [model::phase_slope {454500 1.6148} {455500 1.5268}]
} -result {-8.8000e-05}

test slope-order {the carriers may come in either order} -body {
    format %.4e [model::phase_slope {455500 1.5268} {454500 1.6148}]
} -result {-8.8000e-05}

test slope-wrap {a difference across pi is taken the short way} -body {
    format %.4e [model::phase_slope {454500 -3.10} {455500 3.13}]
} -result {-5.3185e-05}

test slope-same {two carriers at one frequency fail} -body {
    model::phase_slope {455000 1.0} {455000 1.1}
} -returnCodes error -match glob -result "*both carriers*"

test tank-slope {-2Q/f0 of the board tank with 2.3 pF more} -body {
    format %.4e [model::tank_slope 57.2e3 1e-3 122.45e-12]
} -result {-8.8017e-05}

test tank-bad {a zero element fails} -body {
    model::tank_slope 57.2e3 0 122e-12
} -returnCodes error -match glob -result "*not a positive number*"

# block figures

test swing-known {half the peak-to-peak value after the start} -body {
    lassign [waveform {0.3 * sin(2 * acos(-1) * 455e3 * $t) + 0.7} 20e-6 5e-9] times values
    format %.3f [model::swing $times $values 5e-6]
} -result {0.300}

test swing-empty {a start after the record fails} -body {
    model::swing {0 1e-6 2e-6} {0.1 0.2 0.3} 5e-6
} -returnCodes error -match glob -result "*no samples*"

test delay-known {an output 100 ns behind the input} -body {
    lassign [waveform {sin(2 * acos(-1) * 455e3 * $t)} 20e-6 2e-9] times input
    set output {}
    foreach t $times {
        lappend output [expr {sin(2 * acos(-1) * 455e3 * ($t - 100e-9)) > 0 ? 1.2 : 0.0}]
    }
    near [model::crossing_delay $times $input 0 $output 0.6 2e-6] 100e-9 2e-9
} -result 1

test delay-inverted {an inverting output is timed from the same crossing} -body {
    lassign [waveform {sin(2 * acos(-1) * 455e3 * $t)} 20e-6 2e-9] times input
    set output {}
    foreach t $times {
        lappend output [expr {sin(2 * acos(-1) * 455e3 * ($t - 200e-9)) > 0 ? 0.0 : 1.2}]
    }
    near [model::crossing_delay $times $input 0 $output 0.6 2e-6] 200e-9 2e-9
} -result 1

test delay-none {an output that never crosses fails} -body {
    lassign [waveform {sin(2 * acos(-1) * 455e3 * $t)} 20e-6 2e-9] times input
    set output [lrepeat [llength $times] 0.0]
    model::crossing_delay $times $input 0 $output 0.6 2e-6
} -returnCodes error -match glob -result "*fewer than 3*"

cleanupTests
