package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts duty_track.tcl]
source [file join $here .. scripts discriminator_curve.tcl]

proc write_square {path high_fraction periods} {
    set stream [open $path w]
    puts $stream " time v(xtop.lop)"
    set period 2e-6
    set step [expr {$period / 200.0}]
    for {set index 0} {$index <= $periods * 200} {incr index} {
        set t [expr {$index * $step}]
        set phase [expr {fmod($t, $period) / $period}]
        set value [expr {$phase < $high_fraction ? 1.2 : 0.0}]
        puts $stream [format " %.9e %.6e" $t $value]
    }
    close $stream
}

# duty track

test track-known {a 30 % square wave reads 30 % in every whole period} -body {
    set path [file join [temporaryDirectory] track_30.txt]
    write_square $path 0.3 6
    set lines [lrange [split [duty_track $path 0.6] \n] 1 end]
    file delete $path
    set result {}
    foreach line $lines {
        lassign $line time percent
        lappend result [expr {abs($percent - 30.0) < 0.6}]
    }
    list [expr {[llength $lines] >= 4}] [lsort -unique $result]
} -result {1 1}

test track-sign {a 70 % wave is not read as 30 %} -body {
    set path [file join [temporaryDirectory] track_70.txt]
    write_square $path 0.7 6
    set line [lindex [split [duty_track $path 0.6] \n] 1]
    file delete $path
    expr {abs([lindex $line 1] - 70.0) < 0.6}
} -result 1

test track-time {each period is placed at its rising edge in microseconds} -body {
    set path [file join [temporaryDirectory] track_time.txt]
    write_square $path 0.5 6
    set first [lindex [split [duty_track $path 0.6] \n] 1]
    set second [lindex [split [duty_track $path 0.6] \n] 2]
    file delete $path
    expr {abs([lindex $second 0] - [lindex $first 0] - 2.0) < 0.05}
} -result 1

test track-no-level {a missing crossing level is refused} -body {
    duty_track [file join $cases table_ok.txt] ""
} -returnCodes error -match glob -result {duty_track: give a wrdata file*}

test track-missing-file {a missing record is refused} -body {
    duty_track [file join $cases no_such_record.txt] 0.6
} -returnCodes error -match glob -result {measure: no readable file*}

# discriminator curve

test curve-known {the five levels come out sorted by deviation in kHz} -body {
    split [discriminator_curve [list [file join $cases discriminator_tt]]] \n
} -result {{"discriminator_tt, 14.50 mV/kHz" dout} {-6 0.20000} {-3 0.24000} {0 0.28000} {3 0.33000} {6 0.37000} {} {}}

test curve-short {a post log with fewer than five levels is refused} -body {
    discriminator_curve [list [file join $cases discriminator_short]]
} -returnCodes error -match glob -result {*does not hold five levels*}

test curve-missing {a run folder without a post log is refused} -body {
    discriminator_curve [list [file join $cases no_such_run]]
} -returnCodes error -match glob -result {discriminator_curve: no readable*}

test curve-none {no run folder is refused} -body {
    discriminator_curve {}
} -returnCodes error -result {discriminator_curve: no run folder given}

cleanupTests
