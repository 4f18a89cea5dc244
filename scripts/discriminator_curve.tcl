# usage: tclsh scripts/discriminator_curve.tcl RUN_DIR...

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

if {[llength $argv] == 0} {
    error "discriminator_curve: no run folder given"
}

foreach directory $argv {
    lassign [read_levels $directory] levels kd
    set corner [file tail $directory]
    puts [format "\"%s, %.2f mV/kHz\" dout" $corner $kd]
    foreach pair $levels {
        puts [format "%g %s" {*}$pair]
    }
    puts "\n"
}
