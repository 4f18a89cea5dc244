source [file join [file dirname [info script]] measure.tcl]

# Every carrier starts from the whole chain's operating point, and one that
# fell back to a transient operating point leaves the stored levels wherever
# the ramp put them.
measure::require_direct_op [file join $env(SIGNOFF_DIR) run.log]

set carrier 455e3
set settled 150e-6

foreach offset {-10000 10000} {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) carrier_$offset]]
    set times [measure::column $table time]
    set frequency [expr {$carrier + $offset}]
    set out [measure::periods_mean $times [measure::column $table v(dout)] $settled $frequency]
    set filtered [measure::periods_mean $times [measure::column $table v(xtop.xfilt.lp)] $settled $frequency]
    dict set level $offset $out
    lappend errors [expr {1e3 * ($out - $filtered)}]
    puts [format "dout_%s_v = %.5f" [string map {- m} $offset] $out]
}

puts [format "buffer_error_mv = %.3f" [expr {abs([measure::worst_magnitude $errors])}]]
puts [format "span_mv = %.2f" [expr {1e3 * ([dict get $level 10000] - [dict get $level -10000])}]]
