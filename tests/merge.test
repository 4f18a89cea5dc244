package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join $here .. scripts merge_fingers.tcl]
source $script

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc device {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {return $line}
    }
    return ""
}

proc parameter {line key} {
    regexp " $key=(\\S+)" $line -> value
    return $value
}

proc close_to {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected)}
}

set merged [merge_netlist [read_text [file join $cases merge_fingers.spice]]]

test merge-parallel {three parallel fingers become one device of multiplicity three} -body {
    set line [device $merged X1]
    list [lrange $line 1 5] [close_to [parameter $line w] 5e-6] [parameter $line m] \
        [close_to [parameter $line l] 0.5e-6] [parameter $line pre_layout] [regexp { ng=} $line]
} -result {{outp inp sum vss sg13_lv_nmos} 1 3 1 0 0}

# The three fingers carry 1, 3 and 1 pF on the drain side and 2, 4 and 2 pF on
# the source side once the second is turned round, so m times the mean
# reads 5 and 8 pF.
test merge-swapped-areas {a finger with drain and source swapped adds its areas to the right side} -body {
    set line [device $merged X1]
    set m [parameter $line m]
    list [close_to [expr {$m * [parameter $line ad]}] 5e-12] [close_to [expr {$m * [parameter $line as]}] 8e-12] \
        [close_to [expr {$m * [parameter $line pd]}] 5e-6] [close_to [expr {$m * [parameter $line ps]}] 8e-6]
} -result {1 1 1 1}

test merge-others-kept {a finger on another gate or of another width stays a device of its own} -body {
    list [parameter [device $merged X5] m] [close_to [parameter [device $merged X5] w] 5e-6] \
        [parameter [device $merged X6] m] [close_to [parameter [device $merged X6] w] 4e-6] \
        [device $merged X2] [device $merged X4]
} -result {1 1 1 1 {} {}}

test merge-other-lines {resistors and capacitors pass unchanged and in order} -body {
    set names {}
    foreach line [split $merged \n] {
        if {[regexp {^[XC]\S*} $line name]} {lappend names $name}
    }
    list $names [device $merged X3] [device $merged C1]
} -result {{X1 X3 X5 X6 C1} {X3 vdd vss vdd vdd rppd l=101u w=0.5u} {C1 outp vss 1.5f}}

test merge-numbers {spice suffixes are read with their scale} -body {
    list [close_to [number 2.31366m] 2.31366e-3] [close_to [number 0.46405n] 0.46405e-9] \
        [close_to [number 10.68u] 10.68e-6] [close_to [number 3meg] 3e6] [close_to [number 1.5e-15] 1.5e-15]
} -result {1 1 1 1 1}

test merge-cells-apart {fingers of two subcircuits are never folded together} -body {
    set text [merge_netlist [read_text [file join $cases merge_fingers_two_cells.spice]]]
    regexp -all -line {^X1 .* m=1 } $text
} -result 2

# garbled input

test merge-no-width {a transistor without its width is refused} -body {
    merge_netlist [read_text [file join $cases merge_fingers_no_width.spice]]
} -returnCodes error -result {X1: no w}

test merge-bad-number {an unreadable number is refused} -body {
    merge_netlist [read_text [file join $cases merge_fingers_bad_number.spice]]
} -returnCodes error -result {unreadable number '2x'}

test merge-truncated {a netlist without its .ends is refused} -body {
    merge_netlist [read_text [file join $cases merge_fingers_truncated.spice]]
} -returnCodes error -result {no .subckt ... .ends in the netlist}

test merge-missing-file {the command fails on a missing netlist and writes nothing} -body {
    set target [file join [temporaryDirectory] merged_missing.spice]
    file delete $target
    set code [catch {exec tclsh $script [file join $cases no_such_netlist.spice] $target} message]
    list $code [file exists $target]
} -result {1 0}

test merge-command {the command writes the merged netlist} -body {
    set target [file join [temporaryDirectory] merged_command.spice]
    exec tclsh $script [file join $cases merge_fingers.spice] $target
    set same [expr {[read_text $target] eq $merged}]
    file delete $target
    return $same
} -result 1

cleanupTests
