source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) powerup_lop]]
set times [measure::column $table time]
set lop [measure::column $table v(xtop.lop)]
set settle [measure::settle_time $times $lop [expr {$env(SIGNOFF_VDD) / 2.0}] 45 55 20]
puts [format "settle_us = %.2f" [expr {1e6 * $settle}]]
