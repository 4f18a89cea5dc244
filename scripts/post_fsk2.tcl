source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] fsk2.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) fsk2_dout]]
set times [measure::column $table time]
set first [fsk2::first_centre]
set bits [measure::slice $times [measure::column $table v(dout)] $first $fsk2::bit_period [llength $fsk2::pattern]]
puts "sliced bits: $bits"
puts "bit_errors = [measure::bit_errors $bits $fsk2::pattern]"
