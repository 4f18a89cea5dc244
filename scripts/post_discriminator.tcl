source [file join [file dirname [info script]] measure.tcl]

# Every carrier starts from the whole chain's operating point, and one that
# fell back to a transient operating point leaves the stored levels wherever
# the ramp put them.
measure::require_direct_op [file join $env(SIGNOFF_DIR) run.log]

set carrier 455e3
set settled 150e-6
set expected {-6000 -3000 0 3000 6000}

foreach path [glob -nocomplain -directory $env(SIGNOFF_DIR) carrier_*] {
    regexp {carrier_(-?\d+)$} $path -> offset
    dict set files $offset $path
}
if {![info exists files] || [lsort -integer [dict keys $files]] ne $expected} {
    error "discriminator: the runs found are not the carriers $expected"
}

foreach offset $expected {
    set table [measure::read_table [dict get $files $offset]]
    set times [measure::column $table time]
    set frequency [expr {$carrier + $offset}]
    lappend khz [expr {$offset / 1000.0}]
    lappend dout [measure::periods_mean $times [measure::column $table v(dout)] $settled $frequency]
    lappend pdp [measure::periods_mean $times [measure::column $table v(xtop.pdp)] $settled $frequency]
}

lassign [measure::fit $khz $dout] slope
foreach offset $expected level $dout detector $pdp {
    puts [format "dout_%s_v = %.5f" [string map {- m} $offset] $level]
    puts [format "pdp_%s_v = %.5f" [string map {- m} $offset] $detector]
}
puts [format "kd_mv_per_khz = %.4f" [expr {1e3 * $slope}]]
puts [format "nonlin_pct = %.4f" [measure::nonlinearity $khz $dout]]
