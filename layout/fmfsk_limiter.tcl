# device sizes in um, w is the total width over ng fingers
array set size {
    xrtp  {w 2 l 5.5}
    xrtn  {w 2 l 5.5}
    xrp   {w 0.5 l 404}
    xrn   {w 0.5 l 404}
    xmo1  {w 3 l 6 ng 3}
    xmo2  {w 3 l 6 ng 3}
    xso1  {w 1 l 4}
    xso2  {w 1 l 4}
    xse1  {w 5 l 4 ng 5}
    xse2  {w 5 l 4 ng 5}
    xts1a {w 2 l 1}
    xts1b {w 2 l 1}
    xts2a {w 2 l 1}
    xts2b {w 2 l 1}
    xld   {w 1 l 6}
    xlfa  {w 2 l 1}
    xlfb  {w 2 l 1}
    xlfc  {w 2 l 1}
    xmc1  {w 25 l 0.5 ng 4}
    xmc2  {w 25 l 0.5 ng 4}
    xm1   {w 20 l 0.5 ng 4}
    xm2   {w 20 l 0.5 ng 4}
    xm5   {w 18 l 1 ng 9}
    xm3   {w 14 l 0.35 ng 4}
    xm4   {w 14 l 0.35 ng 4}
    xm6   {w 16 l 1 ng 8}
    xm7   {w 18 l 7 ng 9}
    xm8   {w 18 l 7 ng 9}
    xbd   {w 2 l 7}
    xbfa  {w 2 l 1}
    xbfb  {w 2 l 1}
    xmg1  {w 4 l 2}
    xmg2  {w 0.5 l 1.4}
    xmk1  {w 2 l 0.5}
    xmk2  {w 2 l 0.5}
    xskp  {w 0.5 l 4}
    xskn  {w 0.5 l 4}
    xcep1 {w 57.7 l 57.7}
    xcep2 {w 57.7 l 57.7}
    xcen1 {w 57.7 l 57.7}
    xcen2 {w 57.7 l 57.7}
    xpcp  {w 0.5 l 0.5}
    xpcn  {w 0.5 l 0.5}
    xrf   {w 0.5 l 676}
    xcf   {w 25.8 l 25.8}
    xp1   {w 0.5 l 4}
    xp2   {w 0.5 l 4}
    xfol  {w 0.3 l 20}
    xsink {w 0.5 l 4}
    xcl1  {w 10 l 0.5}
    xcl2  {w 10 l 0.5}
    xcl3  {w 10 l 0.5}
    xcl4  {w 10 l 0.5}
    xd2p  {w 3 l 1}
    xd2n  {w 3 l 1}
    xtd2  {w 4 l 1 ng 2}
    xd3p  {w 3 l 1}
    xd3n  {w 3 l 1}
    xtd3  {w 4 l 1 ng 2}
    xd4p  {w 3 l 1}
    xd4n  {w 3 l 1}
    xtd4  {w 4 l 1 ng 2}
    xsk4p {w 0.5 l 4}
    xsk4n {w 0.5 l 4}
    xce4p1 {w 57.7 l 57.7}
    xce4p2 {w 57.7 l 57.7}
    xce4n1 {w 57.7 l 57.7}
    xce4n2 {w 57.7 l 57.7}
    xpc4p {w 0.5 l 0.5}
    xpc4n {w 0.5 l 0.5}
    xst   {w 0.5 l 6}
    xcst1 {w 57.7 l 57.7}
    xcst2 {w 57.7 l 57.7}
}

# The drawing follows the table, not the netlists, and LVS does not compare
# resistor lengths, so the table is checked against the schematic first.
proc check_sizes {files} {
    global size
    set errors {}
    set missing [array names size]
    foreach file $files {
        set channel [open $file]
        foreach line [split [read $channel] \n] {
            set words [regexp -all -inline {[^\s;]+} [lindex [split $line ";"] 0]]
            set instance [lindex $words 0]
            if {![info exists size($instance)]} continue
            set missing [lsearch -all -inline -not -exact $missing $instance]
            set found [dict create ng 1]
            foreach word [lrange $words 1 end] {
                if {[regexp {^(w|l|ng)=([0-9.eE+-]+)u?$} $word -> key value]} {
                    dict set found $key $value
                }
            }
            set table [dict merge {ng 1} $size($instance)]
            foreach key {w l ng} {
                if {abs([dict get $table $key] - [dict get $found $key]) > 1e-6} {
                    lappend errors "$instance $key: table [dict get $table $key], $file [dict get $found $key]"
                }
            }
        }
        close $channel
    }
    foreach instance $missing {
        lappend errors "$instance is not in the schematic"
    }
    if {$errors ne ""} {
        puts "size table does not match the schematic:\n[join $errors \n]"
        exit 1
    }
}

check_sizes {cells/fmfsk_limiter.sp cells/fmfsk_gain_cell.sp cells/fmfsk_pseudo_res.sp}

# Fingers per kit device. The inner strips of a multi-finger device are
# drains shared by two fingers, so a cell output on them sees half the
# junction of single fingers. The output sources as one device each also
# shorten their row, along which the output tracks run.
array set device_fingers {xmc1 2 xmc2 2 xmo1 3 xmo2 3}

# Longest straight resistor segment. At 60 um the rhigh row is narrow enough
# to stand beside the loads.
array set segment_max {rppd 110 rhigh 60}

drc off
units microns
# Tracks are 0.9 um apart, not 0.7 um, because the coupling between
# neighbouring output tracks narrowed the band more than the taller rows do.
set track_pitch 0.9
set spine_pitch 1.4
set bus_pitch 1.6

# geometry helpers

proc snap {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# via stack from metal a up to metal b, metal6 is TopMetal1
proc stack {x y a b} {
    for {set k $a} {$k < $b} {incr k} {
        set upper [expr {$k + 1}]
        if {$upper == 6} {
            square metal5 $x $y 0.62
            square metal6 $x $y 2.0
            square via5 $x $y 0.62
        } else {
            # pads above metal1 meet the minimum area of 0.144 um2
            square metal$k $x $y [expr {$k == 1 ? 0.3 : 0.39}]
            square metal$upper $x $y 0.39
            square via$k $x $y 0.2
        }
    }
}

proc label_at {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name FreeSans 0.3 0 0 0 c $layer
}

# device cells

set device_cache [dict create]

proc device_cell {kind params} {
    global device_cache current_cell
    set key [list $kind $params]
    if {[dict exists $device_cache $key]} {
        return [dict get $device_cache $key]
    }
    # A gate contact over half the length keeps its metal1 clear of the source
    # and drain strips on the narrow devices. gencell_makecell skips the
    # generator's check, which would clip a cap_cmim side to 30 um. 'bar 0'
    # draws square contacts in the resistor heads in place of a contact bar
    # (CntB.h1).
    switch $kind {
        nmos - pmos {
            set cell [magic::gencell_makecell sg13g2::sg13_lv_$kind nf 1 {*}$params guard 0 polycov 50 \
                viasrc 0 viadrn 0 viagate 0]
            set pins {}
        }
        rppd - rhigh {
            set cell [magic::gencell_makecell sg13g2::$kind {*}$params nx 1 bar 0 guard 0 vias 0]
            set pins {R1 up R2 down}
        }
        cap {
            set cell [magic::gencell_makecell sg13g2::cap_cmim {*}$params]
            set pins {}
        }
    }
    load $cell
    select top cell
    set bbox [box values]
    set found [dict create]
    if {$kind in {nmos pmos}} {
        set found [mos_pins [dict merge {nf 1} $params]]
    }
    foreach {pin direction} $pins {
        findlabel $pin
        lassign [box values] x y
        dict set found $pin [list $x $y $direction]
    }
    load $current_cell
    set info [dict create cell $cell bbox $bbox pins $found kind $kind]
    if {$kind eq "cap"} {dict set info side [dict get $params l]}
    dict set device_cache $key $info
    return $info
}

# The generator labels only some strips of a multi-finger device, so every
# strip and gate is placed from the first ones. Pins are named by terminal
# and position (S0 D1 S2, G0 G1), with the shared inner strips as drains.
proc mos_pins {params} {
    set fingers [dict get $params nf]
    set found [dict create]
    if {$fingers == 1} {
        foreach {pin direction} {D down G up S down} {
            findlabel $pin
            lassign [box values] x y
            dict set found $pin [list $x $y $direction]
        }
        return $found
    }
    findlabel D0
    lassign [box values] strip_x strip_y
    findlabel S1
    set pitch [expr {[lindex [box values] 0] - $strip_x}]
    findlabel G0
    lassign [box values] gate_x gate_y
    for {set k 0} {$k <= $fingers} {incr k} {
        set terminal [expr {$k % 2 ? "D" : "S"}]
        dict set found $terminal$k [list [expr {$strip_x + $k * $pitch}] $strip_y down]
    }
    for {set k 0} {$k < $fingers} {incr k} {
        dict set found G$k [list [expr {$gate_x + $k * $pitch}] $gate_y up]
    }
    return $found
}

# Both plates are tapped on the capacitor's left, the top plate from TopMetal1
# and the bottom plate from Metal5, and each tap drops to a metal4 link that
# runs to its spine. The links of a second capacitor in a line lie closer to
# its middle, as the links of the first one pass its taps.
proc draw_cap {instance info x y top bottom {inner 0}} {
    global cap_links
    box values 0 0 0 0
    getcell [dict get $info cell] child 0 0 parent [snap $x] [snap $y]
    identify $instance
    set side [dict get $info side]
    set plate_edge [expr {$x - ($side / 2.0 + 0.6)}]
    set tap_x [expr {$plate_edge - 2.5}]
    set offset [expr {$side / ($inner ? 8.0 : 4.0)}]
    set top_y [expr {$y + $offset}]
    set bottom_y [expr {$y - $offset}]
    rect metal6 [expr {$x - $side / 2.0 + 1.0}] [expr {$top_y - 1.0}] [expr {$tap_x - 1.0}] [expr {$top_y + 1.0}]
    stack $tap_x $top_y 4 6
    rect metal5 $plate_edge [expr {$bottom_y - 0.5}] [expr {$tap_x - 0.5}] [expr {$bottom_y + 0.5}]
    stack $tap_x $bottom_y 4 5
    lappend cap_links [list $top $top_y $tap_x] [list $bottom $bottom_y $tap_x]
}

# rows

# Every row is a line of devices with its own horizontal metal2 tracks,
# sources and drains below, gates above. Tracks of nets that leave the row run
# to the net's vertical metal3 spine on the right of the cell.
proc interleave {a na b nb} {
    set order {}
    if {$na == $nb && $na % 2 == 0} {
        for {set k 0} {$k < $na / 2} {incr k} {lappend order $a $b $b $a}
    } elseif {$na >= $nb} {
        for {set k 0} {$k < $na + $nb} {incr k} {lappend order [expr {$k % 2 ? $b : $a}]}
    } else {
        return [interleave $b $nb $a $na]
    }
    return $order
}

# the two halves of a differential net, such as outp and outn
proc partners {a b} {
    expr {[string range $a 0 end-1] eq [string range $b 0 end-1]
        && [lsort [list [string index $a end] [string index $b end]]] eq {n p}}
}

# Nets that run to the right spines are placed as one group, the positive
# halves first and their partners last in mirrored order, so that both halves
# of a differential net get the same neighbours.
proc track_order {spans} {
    set right {}
    set others {}
    foreach span [lsort -real -index 1 $spans] {
        if {[lindex $span 2] >= 1e9} {lappend right $span} else {lappend others $span}
    }
    set names [lmap span $right {lindex $span 0}]
    set positive {}
    set single {}
    foreach span $right {
        set net [lindex $span 0]
        set stem [string range $net 0 end-1]
        if {[string index $net end] eq "p" && "${stem}n" in $names} {
            lappend positive $span
        } elseif {!([string index $net end] eq "n" && "${stem}p" in $names)} {
            lappend single $span
        }
    }
    if {$positive eq ""} {return [lsort -real -index 1 $spans]}
    set positive [lreverse $positive]
    set negative {}
    foreach span [lreverse $positive] {
        set partner [string range [lindex $span 0] 0 end-1]n
        lappend negative [lindex $right [lsearch -exact -index 0 $right $partner]]
    }
    set start [lindex $right 0 1]
    set before {}
    set after {}
    foreach span $others {
        if {[lindex $span 1] <= $start} {lappend before $span} else {lappend after $span}
    }
    concat $before $positive $single $negative $after
}

# Two halves of a differential net never take neighbouring track levels,
# because the coupling between them counts twice for a differential signal.
proc assign_levels {spans} {
    set levels {}
    set occupants {}
    set result [dict create]
    foreach span [track_order $spans] {
        lassign $span net xmin xmax
        set placed -1
        for {set k 0} {$k < [llength $levels]} {incr k} {
            if {$xmin > [lindex $levels $k] + 1.0} {
                set placed $k
                break
            }
        }
        if {$placed < 0} {
            set placed [llength $levels]
            lappend levels $xmax
            lappend occupants [list $net]
        } else {
            lset levels $placed $xmax
            lset occupants $placed [concat [lindex $occupants $placed] $net]
        }
        dict set result $net $placed
    }
    set position {}
    set next 0
    for {set k 0} {$k < [llength $levels]} {incr k} {
        set gap 0
        if {$k > 0} {
            foreach a [lindex $occupants [expr {$k - 1}]] {
                foreach b [lindex $occupants $k] {
                    if {[partners $a $b]} {set gap 1}
                }
            }
        }
        incr next $gap
        lappend position $next
        incr next
    }
    dict for {net k} $result {
        dict set result $net [lindex $position $k]
    }
    return [list $next $result]
}

# net of a pin, multi-finger pins take the net of their terminal
proc pin_net {nets pin} {
    if {[dict exists $nets $pin]} {
        return [dict get $nets $pin]
    }
    dict get $nets [string index $pin 0]
}

proc is_local {net} {string match _* $net}

# Nets whose spines lie left of the rows, from the outside in. The stored
# levels are here too, because in the rows of the output sources their tracks
# would run beside the outputs, and the dc loads of the cell before close a
# loop from a cell's outputs through its stored level.
set left_nets {extp inp vbn inn extn}

# origin of every device in a row that starts at x0, and the row's right end
proc place_row {items x0} {
    set x $x0
    set origins {}
    foreach item $items {
        lassign $item instance kind params
        if {$kind eq "gap"} {
            lappend origins $x
            set x [expr {$x + $params}]
            continue
        }
        lassign [dict get [device_cell $kind $params] bbox] x1 y1 x2 y2
        if {$origins ne ""} {set x [expr {$x + ($kind in {nmos pmos} ? 0.6 : 1.2)}]}
        set origin [expr {$x - $x1}]
        lappend origins $origin
        set x [expr {$origin + $x2}]
    }
    return [list $origins $x]
}

proc row_width {items} {
    lindex [place_row $items 0.0] 1
}

# free space in a row, widened to fill the cell
proc gap {} {
    list "" gap 0.0
}

# items: {instance kind params nets dummy}, the row starts at x0
proc draw_row {y0 items bar {well ""} {x0 0.0}} {
    global track_pitch global_tracks bars left_nets
    lassign [place_row $items $x0] origins right
    set placed {}
    set bottom 1e9
    set top -1e9
    foreach item $items origin $origins {
        lassign $item instance kind params nets dummy
        if {$kind eq "gap"} continue
        set info [device_cell $kind $params]
        lassign [dict get $info bbox] x1 y1 x2 y2
        lappend placed [list $instance $info $origin $nets $dummy]
        set bottom [expr {min($bottom, $y1)}]
        set top [expr {max($top, $y2)}]
    }

    # spans of the nets on each side
    foreach entry $placed {
        lassign $entry instance info origin nets dummy
        if {$dummy} continue
        dict for {pin where} [dict get $info pins] {
            lassign $where px py direction
            set net [pin_net $nets $pin]
            if {$net eq $bar} continue
            set px [expr {$origin + $px}]
            if {[info exists span($direction,$net)]} {
                lassign $span($direction,$net) xmin xmax
                set span($direction,$net) [list [expr {min($xmin, $px)}] [expr {max($xmax, $px)}]]
            } else {
                set span($direction,$net) [list $px $px]
            }
        }
    }
    foreach direction {down up} {
        set list {}
        foreach key [array names span $direction,*] {
            set net [lindex [split $key ,] 1]
            lassign $span($key) xmin xmax
            if {$net in $left_nets} {
                set xmin -1e9
            } elseif {![is_local $net]} {
                set xmax 1e9
            }
            lappend list [list $net $xmin $xmax]
        }
        lassign [assign_levels $list] count($direction) level($direction)
    }

    # vertical placement
    set bar_y [expr {$y0 + 0.4}]
    set first_down [expr {$y0 + ($bar eq "" ? 0.3 : 1.3)}]
    set last_down [expr {$first_down + ($count(down) - 1) * $track_pitch}]
    set device_y [expr {$last_down + 0.8 - $bottom}]
    set first_up [expr {$device_y + $top + 0.8}]
    set row_top [expr {$first_up + ($count(up) - 1) * $track_pitch + 0.3}]
    set row_top [expr {max($row_top, $device_y + $top)}]

    foreach entry $placed {
        lassign $entry instance info origin nets dummy
        box values 0 0 0 0
        getcell [dict get $info cell] child 0 0 parent [snap $origin] [snap $device_y]
        identify $instance
        if {$dummy} {
            # source, drain and the lower gate contact all go to the bar
            lassign [dict get $info pins D] dx dy
            lassign [dict get $info pins S] sx
            lassign [dict get $info pins G] gx gy
            rect metal1 [expr {$origin + $dx - 0.13}] $bar_y [expr {$origin + $sx + 0.13}] [expr {$device_y + $dy}]
            continue
        }
        dict for {pin where} [dict get $info pins] {
            lassign $where px py direction
            set net [pin_net $nets $pin]
            set px [expr {$origin + $px}]
            set py [expr {$device_y + $py}]
            set width [expr {[string index $pin 0] eq "G" ? 0.2 : 0.26}]
            if {$net eq $bar} {
                vwire metal1 $px $py $bar_y $width
                continue
            }
            set k [dict get $level($direction) $net]
            if {$direction eq "down"} {
                set ty [expr {$first_down + $k * $track_pitch}]
            } else {
                set ty [expr {$first_up + $k * $track_pitch}]
            }
            vwire metal1 $px $py $ty $width
            stack $px $ty 1 2
            set track($direction,$net) $ty
        }
    }

    # tracks
    foreach key [array names track] {
        lassign [split $key ,] direction net
        lassign $span($key) xmin xmax
        if {[is_local $net]} {
            hwire metal2 $track($key) $xmin $xmax
        } else {
            lappend global_tracks [list $net $track($key) $xmin $xmax]
        }
    }

    # substrate or well ties along the row
    if {$bar ne ""} {
        set tap [expr {$well eq "" ? "ptap" : "ntap"}]
        if {$well ne ""} {
            rect nwell [expr {$x0 - 1.0}] [expr {$y0 - 0.5}] [expr {$right + 1.0}] [expr {$device_y + $top + 0.4}]
        }
        rect $tap [expr {$x0 - 0.5}] [expr {$bar_y - 0.25}] [expr {$right + 0.5}] [expr {$bar_y + 0.25}]
        hwire metal1 $bar_y [expr {$x0 - 0.35}] [expr {$right + 0.35}]
        rect ${tap}c [expr {$x0 - 0.35}] [expr {$bar_y - 0.08}] [expr {$right + 0.35}] [expr {$bar_y + 0.08}]
        lappend bars [list $bar $bar_y $right]
    }
    return [list $row_top $right $last_down]
}

# spines beside a cell, one per net, ports reach down to the cell's foot
proc draw_spines {spine_x ports foot} {
    global global_tracks bars cap_links
    dict for {net x} $spine_x {
        set low 1e9
        set high -1e9
        if {$net in $ports} {set low $foot}
        foreach track $global_tracks {
            lassign $track name y
            if {$name eq $net} {set low [expr {min($low, $y)}]; set high [expr {max($high, $y)}]}
        }
        foreach link [concat $bars $cap_links] {
            lassign $link name y
            if {$name eq $net} {set low [expr {min($low, $y)}]; set high [expr {max($high, $y)}]}
        }
        if {$high < $low} continue
        vwire metal3 [dict get $spine_x $net] $low $high
    }
    foreach track $global_tracks {
        lassign $track net y xmin xmax
        set x [dict get $spine_x $net]
        hwire metal2 $y [expr {min($xmin, $x)}] [expr {max($xmax, $x)}]
        stack $x $y 2 3
    }
    foreach bar $bars {
        lassign $bar net y right
        set x [dict get $spine_x $net]
        hwire metal1 $y $right $x
        stack $x $y 1 3
    }
    foreach link $cap_links {
        lassign $link net y tap_x
        set x [dict get $spine_x $net]
        hwire metal4 $y $x $tap_x
        stack $x $y 3 4
    }
    return $spine_x
}

# item lists

# device count and kit parameters of one device
proc mos_fingers {instance} {
    global size device_fingers
    set params $size($instance)
    set fingers [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
    set finger_w [expr {[dict get $params w] / double($fingers)}]
    set nf [expr {[info exists device_fingers($instance)] ? $device_fingers($instance) : 1}]
    return [list [expr {$fingers / $nf}] [list w $finger_w l [dict get $params l] nf $nf]]
}

# A group that spreads over two rows takes part of the fingers in each, with
# counts and first naming the part.
proc mos_group {kind a nets_a b nets_b bar {counts ""} {first 0}} {
    lassign [mos_fingers $a] count_a params_a
    lassign [mos_fingers $b] count_b params_b
    if {$counts ne ""} {lassign $counts count_a count_b}
    set index($a) $first
    set index($b) $first
    set items [list [dummy $kind $params_a $bar $a]]
    foreach name [interleave $a $count_a $b $count_b] {
        set nets [expr {$name eq $a ? $nets_a : $nets_b}]
        set params [expr {$name eq $a ? $params_a : $params_b}]
        lappend items [list ${name}_$index($name) $kind [concat $params topc 1 botc 0] $nets 0]
        incr index($name)
    }
    lappend items [dummy $kind $params_b $bar ${b}_end]
    return $items
}

proc dummy {kind params bar name} {
    dict set params nf 1
    list ${name}_dummy $kind [concat $params topc 0 botc 1] [list D $bar G $bar S $bar] 1
}

proc mos {instance kind nets {name ""}} {
    lassign [mos_fingers $instance] count params
    if {$name eq ""} {set name $instance}
    set items {}
    for {set k 0} {$k < $count} {incr k} {
        lappend items [list ${name}_$k $kind [concat $params topc 1 botc 0] $nets 0]
    }
    return $items
}

# interleaved series segments of two resistors, each from its first net to its last
proc resistor_pair {kind key a first_a last_a b first_b last_b} {
    global size segment_max
    set params $size($key)
    set length [dict get $params l]
    # an even count, so that the two centroids coincide
    set count [expr {int(ceil(double($length) / $segment_max($kind)))}]
    incr count [expr {$count % 2}]
    set piece [snap [expr {double($length) / $count}]]
    set last_piece [snap [expr {$length - ($count - 1) * $piece}]]
    set index($a) 0
    set index($b) 0
    set items {}
    foreach name [interleave $a $count $b $count] {
        set k $index($name)
        set first [expr {$name eq $a ? $first_a : $first_b}]
        set last [expr {$name eq $a ? $last_a : $last_b}]
        set lower [expr {$k == 0 ? $first : "_${name}_$k"}]
        set upper [expr {$k == $count - 1 ? $last : "_${name}_[expr {$k + 1}]"}]
        if {$k % 2} {
            set nets [list R1 $lower R2 $upper]
        } else {
            set nets [list R1 $upper R2 $lower]
        }
        set l [expr {$k == $count - 1 ? $last_piece : $piece}]
        lappend items [list ${name}_$k $kind [list w [dict get $params w] l $l] $nets 0]
        incr index($name)
    }
    return $items
}

# blocks

# Rows are {bar items well side place}, drawn from the foot up. Rows that carry
# the inputs start at the left, next to the input spines, split rows fill the
# width with their gap, and the others end at the right, next to the right
# spines, so that every track runs only as far as it must. A row placed beside
# the one before has its tracks above the other row's lower tracks, which its
# own tracks to the right spines cross.
proc draw_block {name rows right_nets cap_lines ports} {
    global global_tracks bars cap_links current_cell size spine_pitch left_nets
    set global_tracks {}
    set bars {}
    set cap_links {}
    cellname create $name
    load $name
    set current_cell $name

    set width 0.0
    set previous 0.0
    foreach row $rows {
        lassign $row bar items well side place
        set row_width [row_width $items]
        if {$place eq "beside"} {set row_width [expr {$row_width + 1.2 + $previous}]}
        set width [expr {max($width, $row_width)}]
        set previous $row_width
    }

    set next 0.0
    foreach row $rows {
        lassign $row bar items well side place
        if {$side eq "split"} {
            set index [lsearch -index 1 $items gap]
            lset items $index 2 [snap [expr {$width - [row_width $items]}]]
        }
        set x0 [expr {$side in {left split} ? 0.0 : [snap [expr {$width - [row_width $items]}]]}]
        set y [expr {$place eq "beside" ? $last_down + 0.4 : $next}]
        lassign [draw_row $y $items $bar $well $x0] top right last_down
        set next [expr {max($next, $top + 3.0)}]
    }

    set spine_x [dict create]
    set k 0
    foreach net [lreverse $left_nets] {
        dict set spine_x $net [expr {-2.0 - $k * $spine_pitch}]
        incr k
    }
    set k 0
    foreach net $right_nets {
        dict set spine_x $net [expr {$width + 2.0 + $k * $spine_pitch}]
        incr k
    }

    # capacitors above the rows, each line from the left
    set y [expr {$y + 2.0}]
    foreach line $cap_lines {
        set caps {}
        set tallest 0.0
        foreach {instance key top} $line {
            set info [device_cell cap [list w [dict get $size($key) w] l [dict get $size($key) l]]]
            set half [expr {[dict get $info side] / 2.0 + 0.6}]
            lappend caps $instance $info $half $top
            set tallest [expr {max($tallest, $half)}]
        }
        set x 0.0
        set inner 0
        foreach {instance info half top} $caps {
            set x [expr {$x + 3.6 + $half}]
            draw_cap $instance $info $x [expr {$y + $tallest}] $top vss $inner
            set x [expr {$x + $half + 1.0}]
            set inner 1
        }
        set y [expr {$y + 2 * $tallest + 4.0}]
    }

    draw_spines $spine_x $ports -1.0
    foreach net $ports {
        label_at $net metal3 [dict get $spine_x $net] -1.0
    }
    return $spine_x
}

# One pseudo-resistor element per side, each from the input a to its stored
# level b, with its second sink stacked under the first.
proc element_rows {sink_p sink_n} {
    set rows {}
    lappend rows [list vss [concat \
        [mos xfol nmos {D vdd G cp S gp} xfol_p] [mos xsink nmos {D gp G vpr S _skp} xsink_p] \
        [mos $sink_p nmos {D _skp G vpr S vss}] [mos $sink_n nmos {D _skn G vpr S vss}] \
        [mos xsink nmos {D gn G vpr S _skn} xsink_n] [mos xfol nmos {D vdd G cn S gn} xfol_n]]]
    foreach side {p n} {
        set b ext$side
        lappend rows [list c$side [concat \
            [mos xp1 pmos [list D f$side G g$side S c$side] xp1_$side] \
            [mos xp2 pmos [list D $b G g$side S c$side] xp2_$side] \
            [mos xcl3 pmos [list D f$side G f$side S c$side] xcl3_$side] \
            [mos xcl4 pmos [list D $b G $b S c$side] xcl4_$side]] well]
        lappend rows [list f$side [mos xcl1 pmos [list D $b G $b S f$side] xcl1_$side] well]
        lappend rows [list $b [mos xcl2 pmos [list D f$side G f$side S $b] xcl2_$side] well]
    }
    return $rows
}

# gain cell

# The gain cell also holds the dc load that the limiter hangs on its summing
# nodes (xd2p, xd2n and xtd2 for every cell), with the gates on dcp and dcn,
# the stored input mean of the cell after it.
proc gain_cell {name} {
    # The rows that carry the inputs and outputs lie next to the cell's foot,
    # and the rows that carry only the sources, tails, level loop and
    # extractor above them. The feedback resistors stand beside the loads, so
    # that neither the input nor the output spines pass them. The cascodes and
    # clamps sit at the right end of the input row, next to the output spines,
    # and the precharge switches at the left end of the output source row.
    set rows {}
    lappend rows [list vss [concat \
        [mos_group nmos xm1 {D sumn G inp S taila} xm2 {D sump G inn S taila} vss] \
        [list [gap]] \
        [mos_group nmos xmc1 {D outp G vcg S sump} xmc2 {D outn G vcg S sumn} vss] \
        [mos xmk1 nmos {D outp G outp S outn}] [mos xmk2 nmos {D outn G outn S outp}]] "" split]
    lappend rows [list vdd [concat \
        [mos_group pmos xpcp {D extp G start S inp} xpcn {D extn G start S inn} vdd] [list [gap]] \
        [mos_group pmos xmo1 {D outp G lev S vdd} xmo2 {D outn G lev S vdd} vdd]] well split]
    lappend rows [list "" [resistor_pair rppd xrp xrp vdd outp xrn vdd outn]]
    lappend rows [list "" [resistor_pair rhigh xrf xrf_p inp fp xrf_n inn fn] "" left beside]

    # The bleed sources are a checkerboard over two rows, five and four
    # fingers of each.
    lappend rows [list vdd [concat [mos xbd pmos {D vbl G vbl S vdd}] \
        [mos_group pmos xm7 {D sump G vbl S vdd} xm8 {D sumn G vbl S vdd} vdd {5 4}]] well]
    lappend rows [list vdd [mos_group pmos xm8 {D sumn G vbl S vdd} xm7 {D sump G vbl S vdd} vdd {5 4} 5] well]
    lappend rows [list vdd [concat [mos xld pmos {D lev G lev S vdd}] [mos xmg1 pmos {D vcg G vbp S vdd}]] well]
    lappend rows [list vss [concat \
        [mos_group nmos xd2p {D sump G dcp S _td} xd2n {D sumn G dcn S _td} vss] \
        [mos xtd2 nmos {D _td G vbn S vss}] \
        [mos_group nmos xm3 {D sump G extp S tailb} xm4 {D sumn G extn S tailb} vss]]]
    lappend rows [list vss [concat \
        [mos xbfa nmos {D vbl G vbn S _bf}] [mos xbfb nmos {D _bf G vbn S vss}] \
        [mos_group nmos xm5 {D taila G vbn S vss} xm6 {D tailb G vbn S vss} vss] \
        [mos xmg2 nmos {D vcg G vcg S taila}]]]

    # level loop
    lappend rows [list vss [concat \
        [mos xlfa nmos {D lev G vbn S _lf1}] [mos xlfb nmos {D _lf1 G vbn S _lf2}] \
        [mos xlfc nmos {D _lf2 G vbn S vss}] \
        [mos xts1b nmos {D _tsp1 G vbn S vss}] [mos xts1a nmos {D _tsp G vbn S _tsp1}] \
        [mos_group nmos xso1 {D vdd G nextp S _tsp} xso2 {D vdd G nextn S _tsn} vss] \
        [mos_group nmos xse1 {D lev G extp S _tsp} xse2 {D lev G extn S _tsn} vss] \
        [mos xts2a nmos {D _tsn G vbn S _tsn1}] [mos xts2b nmos {D _tsn1 G vbn S vss}]]]

    set rows [concat $rows [element_rows xskp xskn]]

    # The inputs have their spines left of the rows and the outputs right of
    # them, so the wires between cells are short. A quiet net lies between the
    # two halves of every differential pair, and inputs and outputs never lie
    # side by side, because a coupling from inn to outp is multiplied by the
    # cell's gain and loads the stage before. nextp stands right of fp, so
    # that the buses from one cell to the next do not overlap.
    set right_nets {outp vdd outn vss sump vcg sumn vpr fp vbp fn gp taila gn cp tailb cn
        dcp start dcn vbl nextp lev nextn}
    set cap_lines {{xcep1 xcep1 extp xcen1 xcen1 extn} {xcen2 xcen2 extn xcep2 xcep2 extp} {xcf_p xcf fp xcf_n xcf fn}}
    set ports {inp inn outp outn vdd vss vbn vbp vpr fp fn extp extn dcp dcn nextp nextn start}
    draw_block $name $rows $right_nets $cap_lines $ports
}

# The last cell's outputs get an extractor of their own, drawn as a fourth
# block with the start-up source and its capacitor.
proc output_extractor {name} {
    set rows {}
    lappend rows [list vdd [concat \
        [mos_group pmos xpc4p {D extp G start S inp} xpc4n {D extn G start S inn} vdd] \
        [mos xst pmos {D start G vbp S vdd}]] well left]
    lappend rows [list "" [resistor_pair rhigh xrf xrf_p inp fp xrf_n inn fn] "" left]
    set rows [concat $rows [element_rows xsk4p xsk4n]]
    set right_nets {vdd vss vpr fp vbp fn gp start gn cp cn}
    set cap_lines {{xce4p1 xce4p1 extp xce4n1 xce4n1 extn} {xce4n2 xce4n2 extn xce4p2 xce4p2 extp}
        {xcst1 xcst1 start xcst2 xcst2 start} {xcf_p xcf fp xcf_n xcf fn}}
    set ports {inp inn vdd vss vbp vpr fp fn extp extn start}
    draw_block $name $rows $right_nets $cap_lines $ports
}

# limiter

proc limiter {} {
    global size current_cell bus_pitch
    set cell_spines [gain_cell fmfsk_gain_cell]
    load fmfsk_gain_cell
    select top cell
    lassign [box values] cell_x1 cell_y1 cell_x2 cell_y2
    set pitch [expr {$cell_x2 - $cell_x1 + 4.0}]
    set extractor_spines [output_extractor fmfsk_output_extractor]
    load fmfsk_output_extractor
    select top cell
    lassign [box values] extractor_x1 extractor_y1 extractor_x2 extractor_y2

    cellname create fmfsk_limiter
    load fmfsk_limiter
    set current_cell fmfsk_limiter
    for {set k 0} {$k < 3} {incr k} {
        box values 0 0 0 0
        getcell fmfsk_gain_cell child 0 0 parent [snap [expr {$k * $pitch}]] 0
        identify x[expr {$k + 1}]
    }
    set extractor_origin [snap [expr {2 * $pitch + $cell_x2 + 4.0 - $extractor_x1}]]
    box values 0 0 0 0
    getcell fmfsk_output_extractor child 0 0 parent $extractor_origin 0
    identify x4

    # nets below the cells, one level each
    # The signal buses lie between vdd and vss, because the bias nets move with
    # the input common mode in the ac bench and would couple into one side only.
    # An empty level (-) on each side of a signal bus keeps the others further
    # off. The buses to the next cell's front and stored levels lie below.
    set levels {vbn vbp vpr vdd - positive - vss - negative - start frontp extp extn frontn}
    set net_of(positive) {inp o1p o2p outp}
    set net_of(negative) {inn o1n o2n outn}
    set net_of(frontp) {f1p f2p f3p f4p}
    set net_of(frontn) {f1n f2n f3n f4n}
    set net_of(extp) {e1p e2p e3p e4p}
    set net_of(extn) {e1n e2n e3n e4n}
    set net_of(start) {start start start start}
    set bus_y [dict create]
    set k 0
    foreach level $levels {
        dict set bus_y $level [expr {-3.0 - $k * $bus_pitch}]
        incr k
    }
    set left_end [expr {min(-4.0, [tcl::mathfunc::min {*}[dict values $cell_spines]] - 1.0)}]
    set right_end [expr {$extractor_origin + $extractor_x2 + 4.0}]

    # termination resistors, inputs reach up to their levels
    set vcm_y [expr {-3.0 - [llength $levels] * $bus_pitch - 12.0}]
    set info [device_cell rppd $size(xrtp)]
    lassign [dict get $info bbox] x1 y1 x2 y2
    set resistor_y [expr {$vcm_y + 1.0 - $y1}]
    set resistor_x(positive) -12.0
    set resistor_x(negative) -8.0
    foreach {instance level} {xrtp positive xrtn negative} {
        set x $resistor_x($level)
        box values 0 0 0 0
        getcell [dict get $info cell] child 0 0 parent [snap $x] [snap $resistor_y]
        identify $instance
        lassign [dict get $info pins R1] px top_y
        lassign [dict get $info pins R2] px bottom_y
        set y [dict get $bus_y $level]
        vwire metal1 $x [expr {$resistor_y + $top_y}] $y 0.26
        stack $x $y 1 2
        vwire metal1 $x [expr {$resistor_y + $bottom_y}] $vcm_y 0.26
        stack $x $vcm_y 1 2
    }
    hwire metal2 $vcm_y $resistor_x(positive) $resistor_x(negative)
    label_at vcm metal2 $resistor_x(positive) $vcm_y

    # block ports down to their levels
    set cell_ports {vdd vdd 0 vss vss 0 vbn vbn 0 vbp vbp 0 vpr vpr 0 start start 0 \
        inp positive 0 inn negative 0 outp positive 1 outn negative 1 \
        fp frontp 0 fn frontn 0 nextp frontp 1 nextn frontn 1 \
        extp extp 0 extn extn 0 dcp extp 1 dcn extn 1}
    set extractor_ports {vdd vdd 0 vss vss 0 vbp vbp 0 vpr vpr 0 start start 0 \
        inp positive 0 inn negative 0 fp frontp 0 fn frontn 0 extp extp 0 extn extn 0}
    set blocks {}
    for {set k 0} {$k < 3} {incr k} {
        lappend blocks [expr {$k * $pitch}] $cell_spines $cell_ports
    }
    lappend blocks $extractor_origin $extractor_spines $extractor_ports
    set reach [dict create]
    set k 0
    foreach {offset spines ports} $blocks {
        foreach {port level index} $ports {
            set x [expr {$offset + [dict get $spines $port]}]
            set net [expr {[info exists net_of($level)] ? [lindex $net_of($level) [expr {$k + $index}]] : $level}]
            dict lappend reach $net [list $x [dict get $bus_y $level]]
        }
        incr k
    }

    # A net that meets only one port, such as the first cell's own front
    # level, stays inside its block.
    dict for {net drops} $reach {
        if {[llength $drops] < 2 && $net ni {inp inn}} continue
        set xs {}
        foreach drop $drops {
            lassign $drop x y
            vwire metal3 $x -1.0 $y
            stack $x $y 2 3
            lappend xs $x
        }
        if {$net in {vdd vss vbn vbp vpr}} {
            hwire metal2 $y $left_end $right_end
            label_at $net metal2 $left_end $y
            continue
        }
        if {$net in {inp inn}} {
            set level [expr {$net eq "inp" ? "positive" : "negative"}]
            lappend xs $resistor_x($level)
            label_at $net metal2 $resistor_x($level) $y
        }
        hwire metal2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        if {$net in {outp outn}} {
            label_at $net metal2 [tcl::mathfunc::max {*}$xs] $y
        }
    }
}

limiter
load fmfsk_limiter
select top cell
puts "fmfsk_limiter bbox [box values]"
file mkdir build
gds write build/fmfsk_limiter.gds
quit -noprompt
