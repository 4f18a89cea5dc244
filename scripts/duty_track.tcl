source [file join [file dirname [info script]] measure.tcl]

proc duty_track {path level} {
    if {$level eq "" || ![string is double -strict $level]} {
        error "duty_track: give a wrdata file and a crossing level in volts"
    }
    set table [measure::read_table $path]
    set names [dict keys $table]
    set times [dict get $table [lindex $names 0]]
    set values [dict get $table [lindex $names 1]]
    set lines [list "time_us duty_pct"]
    foreach entry [measure::period_duties $times $values $level] {
        lassign $entry rise percent
        lappend lines [format "%.4f %.3f" [expr {1e6 * $rise}] $percent]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "duty_track.tcl"} {
    puts [duty_track {*}$argv]
}
