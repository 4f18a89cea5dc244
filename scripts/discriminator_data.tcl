# Prints the discriminator levels of each corner's run as columns
# (offset in kHz, then dout in volts for each corner) for gnuplot.
source [file join [file dirname [info script]] measure.tcl]

lassign $argv folder
set offsets {-6000 -3000 0 3000 6000}
set names [lmap offset $offsets {format "dout_%s_v" [string map {- m} $offset]}]
set corners {tt ss ff}
foreach corner $corners {
    set path [file join $folder $corner post.log]
    dict set levels $corner [measure::log_values $path $names]
}
puts "# khz [join $corners { }]"
foreach offset $offsets name $names {
    set row [expr {$offset / 1000.0}]
    foreach corner $corners {
        lappend row [dict get $levels $corner $name]
    }
    puts [join $row " "]
}
