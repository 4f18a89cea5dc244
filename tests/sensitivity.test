package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts sensitivity.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# The eye case is dout for the bits 0 1 1 0 1 0 0 1 at 100 us a bit, each
# a triangle of +-0.1 V about 0.3 V that peaks 30 us after its centre.
set eye_pattern {0 1 1 0 1 0 0 1}
proc eye_record {name} {
    global cases
    set table [measure::read_table [file join $cases $name]]
    return [list [measure::column $table time] [measure::column $table v(dout)]]
}

# bit pattern

test pattern-repeats {a seed gives the same bits, holding both values} -body {
    lassign [sensitivity::pattern 200 $sensitivity::seed] first
    lassign [sensitivity::pattern 200 $sensitivity::seed] second
    list [expr {$first eq $second}] [llength $first] [lsort -unique $first]
} -result {1 200 {0 1}}

test pattern-pieces {a record made in pieces equals one made whole} -body {
    lassign [sensitivity::pattern 300 7] whole
    lassign [sensitivity::pattern 100 7] piece1 state
    lassign [sensitivity::pattern 200 $state] piece2
    expr {$whole eq [concat $piece1 $piece2]}
} -result 1

test pattern-known {the first bits of seed 1} -body {
    lindex [sensitivity::pattern 8 1] 0
} -result {0 0 1 1 1 1 0 1}

test pattern-garbled-count {a count that is no integer fails} -body {
    sensitivity::pattern 10.5 1
} -returnCodes error -match glob -result "*not a positive integer*"

test pattern-garbled-seed {a negative seed fails} -body {
    sensitivity::pattern 10 -3
} -returnCodes error -match glob -result "*not a non-negative integer*"

# dout samples and bit errors

test samples-known {samples at the triangle peaks read 0.2 and 0.4 V} -body {
    lassign [eye_record sensitivity_eye.txt] times values
    set samples [sensitivity::samples $times $values 80e-6 100e-6 8]
    set result {}
    foreach sample $samples {
        lappend result [format %.3f $sample]
    }
    set result
} -result {0.200 0.400 0.400 0.200 0.400 0.200 0.200 0.400}

test samples-outside {a bit centre beyond the record fails} -body {
    lassign [eye_record sensitivity_eye.txt] times values
    sensitivity::samples $times $values 80e-6 100e-6 10
} -returnCodes error -match glob -result "*outside the record*"

test samples-garbled {a record holding nan fails} -body {
    eye_record sensitivity_eye_garbled.txt
} -returnCodes error -match glob -result "*no finite number*"

test samples-missing {a missing record fails} -body {
    eye_record no_such_record.txt
} -returnCodes error -match glob -result "*no readable file*"

test windows-known {rows from 40 us after each start, with the bits starting between rows} -body {
    lassign [eye_record sensitivity_eye.txt] times values
    lassign [sensitivity::bit_windows $times $values $eye_pattern 2.5e-6 100e-6 40e-6] samples bits
    list [llength $samples] [lrange $bits 0 12] [format %.3f [lindex $samples 0]] [format %.3f [lindex $samples 12]]
} -result {96 {0 0 0 0 0 0 0 0 0 0 0 0 1} 0.235 0.330}

test windows-lead {rows before a longer lead are left out} -body {
    lassign [eye_record sensitivity_eye.txt] times values
    lassign [sensitivity::bit_windows $times $values {0 1 1 0 1 0 0} 102.5e-6 100e-6 40e-6] samples bits
    list [llength $samples] [lindex $bits 0] [lindex $bits 12] [lindex $bits 24]
} -result {84 0 1 1}

test windows-short {a record that ends inside the last bit fails} -body {
    lassign [eye_record sensitivity_eye.txt] times values
    sensitivity::bit_windows $times $values {0 1 1 0 1 0 0 1 1} 2.5e-6 100e-6 40e-6
} -returnCodes error -match glob -result "*ends before bit 8*"

test windows-quality {the triangles' windows give a known eye quality} -body {
    lassign [eye_record sensitivity_eye.txt] times values
    format %.3f [sensitivity::eye_q {*}[sensitivity::bit_windows $times $values $eye_pattern 2.5e-6 100e-6 40e-6]]
} -result 3.634

test errors-known {a 1 below and a 0 above the threshold are both counted} -body {
    list [sensitivity::errors {0.2 0.4 0.35 0.25} {0 1 1 0} 0.3] \
        [sensitivity::errors {0.2 0.28 0.35 0.31} {0 1 1 0} 0.3] \
        [sensitivity::errors {0.4 0.2 0.2 0.4} {0 1 1 0} 0.3]
} -result {0 2 4}

test errors-threshold {the threshold is a fixed level, not the mean} -body {
    sensitivity::errors {0.5 0.6 0.7 0.8} {0 1 0 1} 0.3
} -result 2

test errors-garbled-pattern {a pattern holding 2 fails} -body {
    sensitivity::errors {0.2 0.4} {0 2} 0.3
} -returnCodes error -match glob -result "*pattern holds 2*"

test errors-mismatch {fewer samples than bits fails} -body {
    sensitivity::errors {0.2 0.4} {0 1 1} 0.3
} -returnCodes error -match glob -result "*2 samples against a pattern of 3*"

test errors-nan {a sample that is no number fails} -body {
    sensitivity::errors {0.2 nan} {0 1} 0.3
} -returnCodes error -match glob -result "*no finite number*"

test levels-known {the means of the 0s and the 1s, in that order} -body {
    lassign [sensitivity::levels {0.1 0.5 0.3 0.7} {0 1 0 1}] low high
    list [format %.3f $low] [format %.3f $high]
} -result {0.200 0.600}

test levels-one-value {a pattern of 1s alone fails} -body {
    sensitivity::levels {0.1 0.5} {1 1}
} -returnCodes error -match glob -result "*holds no 0*"

test eye-q-known {separation 0.4 V over spreads of 0.1 V each gives 2} -body {
    format %.4f [sensitivity::eye_q {0.1 0.3 0.5 0.7} {0 0 1 1}]
} -result [format %.4f [expr {0.4 / (2 * sqrt(0.02))}]]

test eye-q-sign {swapped bits give a negative quality} -body {
    expr {[sensitivity::eye_q {0.1 0.3 0.5 0.7} {1 1 0 0}] < 0}
} -result 1

test best-delay-known {the eye opens widest at the triangle peak} -body {
    lassign [eye_record sensitivity_eye.txt] times values
    lassign [sensitivity::best_delay $times $values 50e-6 100e-6 $eye_pattern {0 10e-6 20e-6 30e-6 40e-6 50e-6}] delay opening
    list [format %.0f [expr {1e6 * $delay}]] [format %.3f $opening]
} -result {30 0.200}

test best-delay-order {the order of the delays does not move the pick} -body {
    lassign [eye_record sensitivity_eye.txt] times values
    lindex [sensitivity::best_delay $times $values 50e-6 100e-6 $eye_pattern {50e-6 40e-6 30e-6 20e-6 10e-6 0}] 0
} -result 30e-6

test best-delay-closed {an eye read with the wrong bits is closed} -body {
    lassign [eye_record sensitivity_eye.txt] times values
    sensitivity::best_delay $times $values 50e-6 100e-6 {1 0 0 1 0 1 1 0} {0 30e-6}
} -returnCodes error -match glob -result "*closed at every delay*"

# noise scaling

test thermal-known {1.5 kohm at 27 C gives 4.986 nV/rtHz} -body {
    format %.3f [expr {1e9 * [sensitivity::thermal_density 1500 27]}]
} -result 4.986

test thermal-garbled {a negative resistance fails} -body {
    sensitivity::thermal_density -1500 27
} -returnCodes error -match glob -result "*not positive*"

test sample-rms-known {31.72 nV/rtHz in 50 ns samples of a real waveform, and in 2 us samples of an envelope rail} -body {
    list [format %.2f [expr {1e6 * [sensitivity::sample_rms 31.72e-9 50e-9 real]}]] \
        [format %.2f [expr {1e6 * [sensitivity::sample_rms 31.72e-9 2e-6 envelope]}]]
} -result {100.31 22.43}

test sample-rms-ratio {a real waveform takes 1/sqrt(2) of an envelope rail's rms} -body {
    format %.6f [expr {[sensitivity::sample_rms 1e-9 1e-6 real] / [sensitivity::sample_rms 1e-9 1e-6 envelope]}]
} -result [format %.6f [expr {sqrt(0.5)}]]

test sample-rms-kind {an unknown kind fails} -body {
    sensitivity::sample_rms 1e-9 1e-6 complex
} -returnCodes error -match glob -result "*neither real nor envelope*"

test sample-rms-zero {a zero sample interval fails} -body {
    sensitivity::sample_rms 1e-9 0 real
} -returnCodes error -match glob -result "*needs a sample interval*"

# search

test narrow-pass {a level within the limit becomes the passing end} -body {
    sensitivity::narrow {10e-6 40e-6} 20e-6 10 10
} -result {10e-6 20e-6}

test narrow-fail {a level over the limit becomes the failing end} -body {
    sensitivity::narrow {10e-6 40e-6} 20e-6 11 10
} -result {20e-6 40e-6}

test narrow-open {an open bracket takes its first end} -body {
    list [sensitivity::narrow {{} {}} 45e-6 3 10] [sensitivity::narrow {{} {}} 45e-6 30 10]
} -result {{{} 45e-6} {45e-6 {}}}

test narrow-outside {a level outside a closed bracket fails} -body {
    sensitivity::narrow {10e-6 40e-6} 50e-6 0 10
} -returnCodes error -match glob -result "*outside the bracket*"

test narrow-garbled {a negative error count fails} -body {
    sensitivity::narrow {10e-6 40e-6} 20e-6 -1 10
} -returnCodes error -match glob -result "*not a count*"

test next-level-known {the geometric mean of a closed bracket, and a factor beyond either open end} -body {
    list [format %.3g [sensitivity::next_level {10e-6 40e-6} 1.5]] \
        [format %.3g [sensitivity::next_level {{} 45e-6} 1.5]] \
        [format %.3g [sensitivity::next_level {45e-6 {}} 1.5]]
} -result {2e-05 3e-05 6.75e-05}

test next-level-inverted {a failing end above the passing end fails} -body {
    sensitivity::next_level {40e-6 10e-6} 1.5
} -returnCodes error -match glob -result "*not below passing level*"

test next-level-empty {an empty bracket fails} -body {
    sensitivity::next_level {{} {}} 1.5
} -returnCodes error -match glob -result "*empty bracket*"

test near-known {a level near the limit and one far from it, passing and failing} -body {
    list [sensitivity::near 11 7000 10000 10] [sensitivity::near 22 2000 10000 10] \
        [sensitivity::near 1 10000 10000 10] [sensitivity::near 0 10000 10000 10] \
        [sensitivity::near 37 1000 10000 10]
} -result {1 0 1 0 0}

test near-edges {the projection's ends, 1 and 100 errors for a limit of 10} -body {
    list [sensitivity::near 10 1000 10000 10] [sensitivity::near 11 1000 10000 10] \
        [sensitivity::near 1 10000 10000 10] [sensitivity::near 1 9000 10000 10]
} -result {1 0 1 1}

test near-garbled {a count that is no count, or bits beyond the whole, fails} -body {
    list [catch {sensitivity::near 1.5 1000 10000 10}] [catch {sensitivity::near 3 0 10000 10}] \
        [catch {sensitivity::near 3 12000 10000 10}] [catch {sensitivity::near -1 1000 10000 10}] \
        [catch {sensitivity::near {} 1000 10000 10}]
} -result {1 1 1 1 1}

test closed-known {a bracket of exactly the resolution, made by a step of it, is closed} -body {
    list [sensitivity::closed [list 30e-6 [expr {30e-6 * 1.12}]] 1.12] \
        [sensitivity::closed [list [expr {20e-6 / 1.12}] 20e-6] 1.12] \
        [sensitivity::closed {30e-6 34e-6} 1.12] [sensitivity::closed {30e-6 33e-6} 1.12]
} -result {1 1 0 1}

test closed-open {a bracket with an end unknown is open} -body {
    list [sensitivity::closed {{} 30e-6} 1.12] [sensitivity::closed {30e-6 {}} 1.12] \
        [sensitivity::closed {{} {}} 1.12]
} -result {0 0 0}

test closed-inverted {a failing end above the passing end fails} -body {
    sensitivity::closed {33e-6 30e-6} 1.12
} -returnCodes error -match glob -result "*not below passing level*"

test level-for-known {halfway in log between 10 and 40 uV} -body {
    format %.4g [sensitivity::level_for {5e-6 10e-6 40e-6} {80e-3 60e-3 20e-3} 40e-3]
} -result 2e-05

test level-for-rising {a rising figure is read the same way} -body {
    format %.4g [sensitivity::level_for {10e-6 40e-6} {1 3} 2]
} -result 2e-05

test level-for-none {a target that no two levels straddle fails} -body {
    sensitivity::level_for {5e-6 10e-6 40e-6} {80e-3 60e-3 20e-3} 90e-3
} -returnCodes error -match glob -result "*straddle*"

test level-for-order {levels out of order fail} -body {
    sensitivity::level_for {10e-6 5e-6} {60e-3 80e-3} 70e-3
} -returnCodes error -match glob -result "*increasing order*"

test scale-at-known {log interpolation between 30 and 60 uV, and held at either end} -body {
    list [format %.4f [sensitivity::scale_at {30e-6 60e-6} {2.5 2.0} [expr {30e-6 * sqrt(2)}]]] \
        [sensitivity::scale_at {30e-6 60e-6} {2.5 2.0} 10e-6] \
        [sensitivity::scale_at {30e-6 60e-6} {2.5 2.0} 90e-6]
} -result [list [format %.4f [expr {sqrt(5.0)}]] 2.5 2.0]

test scale-at-order {calibration levels out of order fail} -body {
    sensitivity::scale_at {60e-6 30e-6} {2.0 2.5} 40e-6
} -returnCodes error -match glob -result "*increasing order*"

test scale-at-garbled {a scale that is no number fails} -body {
    sensitivity::scale_at {30e-6 60e-6} {2.5 abc} 40e-6
} -returnCodes error -match glob -result "*not a positive number*"

cleanupTests
