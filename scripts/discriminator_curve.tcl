proc read_levels {directory} {
    set path [file join $directory post.log]
    if {![file readable $path]} {
        error "discriminator_curve: no readable $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream

    set levels {}
    foreach {line offset value} [regexp -all -inline -line {^dout_(m?\d+)_v = (\S+)$} $text] {
        set khz [expr {[string map {m -} $offset] / 1000.0}]
        lappend levels [list $khz $value]
    }
    if {[llength $levels] != 5 || ![regexp -line {^kd_mv_per_khz = (\S+)$} $text -> kd]} {
        error "discriminator_curve: $path does not hold five levels and kd_mv_per_khz"
    }
    return [list [lsort -real -index 0 $levels] $kd]
}

proc discriminator_curve {directories} {
    if {[llength $directories] == 0} {
        error "discriminator_curve: no run folder given"
    }
    set lines {}
    foreach directory $directories {
        lassign [read_levels $directory] levels kd
        lappend lines [format "\"%s, %.2f mV/kHz\" dout" [file tail $directory] $kd]
        foreach pair $levels {
            lappend lines [format "%g %s" {*}$pair]
        }
        lappend lines "" ""
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "discriminator_curve.tcl"} {
    puts [discriminator_curve $argv]
}
