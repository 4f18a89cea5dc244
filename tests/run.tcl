package require tcltest

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -directory $here *.test]] {
    set output [exec tclsh $file 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    if {$skip} {
        puts "[file tail $file]: $skip skipped, counted as failures"
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}
puts "own tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
