source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] fsk2.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) fsk2_dout]]
set times [measure::column $table time]
set first [fsk2::first_centre]
set dout [measure::column $table v(dout)]
set count [llength $fsk2::pattern]
set bits [measure::slice $times $dout $first $fsk2::bit_period $count]
set samples [measure::bit_samples $times $dout $first $fsk2::bit_period $count]
puts "sliced bits: $bits"
puts "bit_errors = [measure::bit_errors $bits $fsk2::pattern]"
puts [format "eye_mv = %.3f" [expr {1000.0 * [measure::eye_opening $samples $fsk2::pattern]}]]
