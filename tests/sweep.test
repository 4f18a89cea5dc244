package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts measure.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# A pair's gain over a static input, falling as sech squared of the input
# over width_low below zero and width_high above it, in 5 mV steps.
proc sech_sweep {width_low width_high} {
    set offsets {}
    set gains {}
    for {set step -24} {$step <= 24} {incr step} {
        set offset [expr {0.005 * $step}]
        set width [expr {$offset < 0 ? $width_low : $width_high}]
        lappend offsets $offset
        lappend gains [expr {15.0 / cosh($offset / $width) ** 2}]
    }
    return [list $offsets $gains]
}

proc run_post {folder} {
    set ::env(SIGNOFF_DIR) $folder
    return [exec tclsh [file join $::here .. scripts post_cell_sweep.tcl] 2>@1]
}

# 3 dB edge
# Linear interpolation over 5 mV steps reads sech squared about 1 mV low at
# the edge, which the tolerances allow.

test edge-sech {sech squared over 68 mV falls 3 dB at 42.3 mV} -body {
    # cosh(u) = 2 ** 0.25 at u = 0.6224
    lassign [sech_sweep 0.068 0.068] offsets gains
    near [measure::edge_3db $offsets $gains 1] 0.04232 0.0015
} -result 1

test edge-negative-side {the negative side is measured as a magnitude} -body {
    lassign [sech_sweep 0.034 0.068] offsets gains
    near [measure::edge_3db $offsets $gains -1] 0.02116 0.0008
} -result 1

test range-narrow-low {the range is the narrower side, low side narrow} -body {
    lassign [sech_sweep 0.034 0.068] offsets gains
    near [measure::cancellation_range $offsets $gains] 0.02116 0.0008
} -result 1

test range-narrow-high {the range is the narrower side, high side narrow} -body {
    lassign [sech_sweep 0.068 0.034] offsets gains
    near [measure::cancellation_range $offsets $gains] 0.02116 0.0008
} -result 1

test edge-beyond-sweep {a gain that never falls 3 dB fails} -body {
    lassign [sech_sweep 0.5 0.5] offsets gains
    measure::cancellation_range $offsets $gains
} -returnCodes error -match glob -result "*does not fall 3 dB*"

test edge-descending {offsets out of order fail} -body {
    measure::edge_3db {0.01 0 -0.01} {1 2 1} 1
} -returnCodes error -match glob -result "*do not ascend*"

# chord gain

test chord-line {a straight line through the zero point gives its slope} -body {
    near [measure::chord_gain {-0.02 -0.01 0 0.01 0.02} {-0.006 -0.003 0 0.003 0.006} 0.01] 0.3 1e-9
} -result 1

test chord-falling {a falling line gives the magnitude of its slope} -body {
    near [measure::chord_gain {-0.02 -0.01 0 0.01 0.02} {0.012 0.006 0 -0.006 -0.012} 0.01] 0.6 1e-9
} -result 1

test chord-worst-high {the larger chord wins when it lies above zero} -body {
    near [measure::chord_gain {-0.02 0 0.02} {0.30 0.31 0.33} 0.01] 1.0 1e-9
} -result 1

test chord-worst-low {the larger chord wins when it lies below zero} -body {
    near [measure::chord_gain {-0.02 0 0.02} {0.29 0.31 0.32} 0.01] 1.0 1e-9
} -result 1

test chord-offset-zero {the chord is taken from the point nearest zero} -body {
    near [measure::chord_gain {0.001 0.011 0.021} {0.5 0.502 0.504} 0.01] 0.2 1e-9
} -result 1

test chord-no-points {no point far enough from zero fails} -body {
    measure::chord_gain {-0.001 0 0.001} {0 0 0} 0.01
} -returnCodes error -match glob -result "*no point*"

# post script

test post-known {the post script prints the range, the chord gain and the gain} -body {
    set folder [file join [temporaryDirectory] sweep_known]
    file mkdir $folder
    lassign [sech_sweep 0.068 0.068] offsets gains
    set stream [open [file join $folder cell_sweep] w]
    puts $stream " offset_v  dc_in_v  dc_out_v  gain_455k"
    foreach offset $offsets gain $gains {
        puts $stream [format " %.6e %.6e %.6e %.6e" $offset $offset [expr {0.4 * $offset}] $gain]
    }
    close $stream
    set stream [open [file join $folder run.log] w]
    puts $stream "Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1"
    close $stream
    set output [run_post $folder]
    file delete -force $folder
    regexp {range_mv = (\S+)\noffset_gain = (\S+)\ngain_db = (\S+)} $output -> range chord gain
    list [near $range 42.32 1.5] [near $chord 0.4 1e-4] [near $gain 23.522 1e-3]
} -result {1 1 1}

test post-missing {a missing sweep table fails} -body {
    run_post [file join [temporaryDirectory] no_such_folder]
} -returnCodes error -match glob -result "*no readable*"

test post-fallback {a run whose operating point fell back fails} -body {
    run_post [file join $cases sweep_fallback]
} -returnCodes error -match glob -result "*fell back to a transient one*"

test post-no-log {a run without its simulator log fails} -body {
    set folder [file join [temporaryDirectory] sweep_no_log]
    file mkdir $folder
    file copy -force [file join $cases sweep_fallback cell_sweep] $folder
    set code [catch {run_post $folder} message]
    file delete -force $folder
    list $code [string match "*no readable simulator log*" $message]
} -result {1 1}

test post-garbled {a table with a nan fails} -body {
    run_post [file join $cases sweep_nan]
} -returnCodes error -match glob -result "*no finite number*"

cleanupTests
