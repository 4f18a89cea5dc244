# usage: tclsh scripts/duty_track.tcl WRDATA_FILE LEVEL
source [file join [file dirname [info script]] measure.tcl]

lassign $argv path level
if {$level eq "" || ![string is double -strict $level]} {
    error "duty_track: give a wrdata file and a crossing level in volts"
}

set table [measure::read_table $path]
set names [dict keys $table]
set times [dict get $table [lindex $names 0]]
set values [dict get $table [lindex $names 1]]

set rises {}
set falls {}
foreach edge [measure::crossings $times $values $level] {
    lassign $edge at kind
    if {$kind eq "rise"} {
        lappend rises $at
    } else {
        lappend falls $at
    }
}

puts "time_us duty_pct"
set next 0
for {set index 0} {$index < [llength $rises] - 1} {incr index} {
    set rise [lindex $rises $index]
    set end [lindex $rises [expr {$index + 1}]]
    while {$next < [llength $falls] && [lindex $falls $next] <= $rise} {
        incr next
    }
    if {$next >= [llength $falls] || [lindex $falls $next] >= $end} {
        continue
    }
    set high [expr {[lindex $falls $next] - $rise}]
    set period [expr {$end - $rise}]
    puts [format "%.4f %.3f" [expr {0.5e6 * ($rise + $end)}] [expr {100.0 * $high / $period}]]
}
