# Magic writes every drawn finger as a transistor of its own. Fingers in
# parallel (same drain, gate, source, bulk, model, length and finger width) go
# back into one device of multiplicity m, with the mean of their junction
# areas and perimeters. Every other line, the capacitors included, is kept as
# it is.
#
# The multiplier keeps each finger's own drain and source. Writing ng fingers
# in place of m would let the model assume shared diffusions, which lowers the
# drain capacitance of four single fingers of the cascode by a fifth.

array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 {} 1.0}

proc number {text} {
    global scale
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(meg|[fpnumk]?)$} $text -> value suffix]} {
        error "unreadable number '$text'"
    }
    return [expr {$value * $scale([string tolower $suffix])}]
}

proc is_transistor {words} {
    expr {[string match -nocase X* [lindex $words 0]] && [string match sg13_*mos [lindex $words 5]]}
}

# one finger as a dict, with drain and source in a fixed order
proc read_finger {words} {
    lassign $words name drain gate source bulk model
    set values [dict create]
    set other {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value]} {
            error "$name: unreadable parameter '$word'"
        }
        if {$key in {w l ad as pd ps}} {
            dict set values $key [number $value]
        } elseif {$key eq "ng" || $key eq "m"} {
            error "$name: $key is set, so the line is not one finger"
        } else {
            lappend other $key=$value
        }
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $values $key]} {error "$name: no $key"}
    }
    if {[string compare $source $drain] < 0} {
        lassign [list $source $drain] drain source
        lassign [list [dict get $values as] [dict get $values ad]] ad as
        lassign [list [dict get $values ps] [dict get $values pd]] pd ps
        dict set values ad $ad
        dict set values as $as
        dict set values pd $pd
        dict set values ps $ps
    }
    set key [list $drain $gate $source $bulk $model [dict get $values l] [dict get $values w] $other]
    return [list $name $key $values]
}

proc merged_line {name key fingers} {
    lassign $key drain gate source bulk model l w other section
    set count [llength $fingers]
    set line "$name $drain $gate $source $bulk $model"
    foreach item {ad pd as ps} {
        set sum 0.0
        foreach finger $fingers {
            set sum [expr {$sum + [dict get $finger $item]}]
        }
        append line [format " %s=%.9g" $item [expr {$sum / $count}]]
    }
    append line [format " w=%.6g l=%.6g m=%d" $w $l $count]
    if {$other ne ""} {append line " [join $other]"}
    return $line
}

proc merge_netlist {text} {
    # continuation lines first
    regsub -all {\n\+} $text { } text
    set lines [split $text \n]
    if {[lsearch -regexp $lines {^\.subckt }] < 0 || [lsearch -regexp $lines {^\.ends}] < 0} {
        error "no .subckt ... .ends in the netlist"
    }

    # group the fingers, each group at the place of its first finger
    set output {}
    set groups [dict create]
    set first_name [dict create]
    set section 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase .subckt* $line]} {incr section}
        if {[llength $words] < 6 || ![is_transistor $words]} {
            lappend output [list text $line]
            continue
        }
        lassign [read_finger $words] name key values
        lappend key $section
        if {![dict exists $groups $key]} {
            lappend output [list group $key]
            dict set first_name $key $name
        }
        dict lappend groups $key $values
    }

    set result {}
    foreach item $output {
        lassign $item kind value
        if {$kind eq "text"} {
            lappend result $value
        } else {
            lappend result [merged_line [dict get $first_name $value] $value [dict get $groups $value]]
        }
    }
    return [join $result \n]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh merge_fingers.tcl EXTRACTED.spice MERGED.spice"
        exit 2
    }
    lassign $argv source target
    set channel [open $source]
    set text [read $channel]
    close $channel
    if {[catch {merge_netlist $text} merged]} {
        puts stderr "merge_fingers: $source: $merged"
        exit 1
    }
    set channel [open $target w]
    puts -nonewline $channel $merged
    close $channel
}
