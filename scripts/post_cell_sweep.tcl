source [file join [file dirname [info script]] measure.tcl]

measure::require_direct_op [file join $env(SIGNOFF_DIR) run.log]
set table [measure::read_table [file join $env(SIGNOFF_DIR) cell_sweep]]
set inputs [measure::column $table dc_in_v]
set outputs [measure::column $table dc_out_v]
set gains [measure::column $table gain_455k]
set zero [measure::zero_index $inputs]

puts [format "range_mv = %.2f" [expr {1e3 * [measure::cancellation_range $inputs $gains]}]]
puts [format "offset_gain = %.4f" [measure::chord_gain $inputs $outputs 0.01]]
puts [format "gain_db = %.3f" [expr {20 * log10([lindex $gains $zero])}]]
