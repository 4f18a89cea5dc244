source [file join [file dirname [info script]] measure.tcl]

measure::require_direct_op [file join $env(SIGNOFF_DIR) run.log]

set table [measure::read_table [file join $env(SIGNOFF_DIR) duty_lop]]
set times [measure::column $table time]
set lop [measure::column $table v(xtop.lop)]
set duty [measure::duty $times $lop [expr {$env(SIGNOFF_VDD) / 2.0}] 15e-6 10]
puts [format "duty_pct = %.3f" $duty]
