# board and carrier
set chain [file join $root benches chain.inc]
set board [file join $root benches board.inc]
set carrier [model::netlist_value $board {^\.param\s.*\mcarrier=(\S+)}]
set ctank [model::netlist_value $board {^\.param\s.*\mctank=(\S+)}]
set inductance [model::netlist_value $board {^ltkp\s+\S+\s+\S+\s+(\S+)}]
set resistance [model::netlist_value $board {^rtkp\s+\S+\s+\S+\s+(\S+)}]

proc run_deck {name body} {
    global folder bench
    set deck [file join $folder $name.sp]
    set stream [open $deck w]
    puts $stream "$name\n$body\n.end"
    close $stream
    set log [file join $folder $name.log]
    set started [clock milliseconds]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "$bench: ngspice stopped on $name.sp ($message), see $log"
    }
    set stream [open $log r]
    set text [read $stream]
    close $stream
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|fatal|timestep too small|singular matrix|simulation\(s\) aborted} $line]} {
            error "$bench: $name.sp failed: [string trim $line]"
        }
    }
    if {[string match "*Transient op finished*" $text]} {
        puts stderr "$bench: $name.sp found its operating point only by the transient fallback"
    }
    puts stderr [format "$bench: %s took %.1f s" $name [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $log
}

proc report {name value {format %.6g}} {
    puts [format "%s = $format" $name $value]
}

set transistors ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)"
set whole_chain "$transistors\n.include [file join $root cells fmfsk_top.sp]\n.include $chain"

# limiter and driver
# The ac run gives each cell's gain, pole and lower corner in the chain's
# bias and load. A 40 mV carrier then limits every cell, including the first.
set log [run_deck limiter "$whole_chain
.param level=1m
vsig sp sn dc 0 ac 1 sin(0 {2 * level} {carrier})
.save v(xtop.xlim.o1p) v(xtop.xlim.o1n) v(xtop.xlim.o2p) v(xtop.xlim.o2n) v(xtop.limp) v(xtop.limn) v(xtop.lop) v(inp) v(inn)
.control
set wr_singlescale
set wr_vecnames
op
let level1 = (v(xtop.xlim.o1p) + v(xtop.xlim.o1n)) / 2
let level2 = (v(xtop.xlim.o2p) + v(xtop.xlim.o2n)) / 2
let level3 = (v(xtop.limp) + v(xtop.limn)) / 2
let level0 = (v(inp) + v(inn)) / 2
echo \"cell0_level = \$&level0\"
echo \"cell1_level = \$&level1\"
echo \"cell2_level = \$&level2\"
echo \"cell3_level = \$&level3\"
ac dec 50 100 100meg
let stage1 = mag((v(xtop.xlim.o1p) - v(xtop.xlim.o1n)) / (v(inp) - v(inn)))
let stage2 = mag((v(xtop.xlim.o2p) - v(xtop.xlim.o2n)) / (v(xtop.xlim.o1p) - v(xtop.xlim.o1n)))
let stage3 = mag((v(xtop.limp) - v(xtop.limn)) / (v(xtop.xlim.o2p) - v(xtop.xlim.o2n)))
meas ac cell1_gain find stage1 at=$carrier
meas ac cell2_gain find stage2 at=$carrier
meas ac cell3_gain find stage3 at=$carrier
let edge1 = cell1_gain / sqrt(2)
let edge2 = cell2_gain / sqrt(2)
let edge3 = cell3_gain / sqrt(2)
meas ac cell1_pole_hz when stage1=edge1 fall=last
meas ac cell2_pole_hz when stage2=edge2 fall=last
meas ac cell3_pole_hz when stage3=edge3 fall=last
meas ac cell1_corner_hz when stage1=edge1 rise=1
meas ac cell2_corner_hz when stage2=edge2 rise=1
meas ac cell3_corner_hz when stage3=edge3 rise=1
alterparam level=40m
reset
tran 10n 25u
let cell1 = v(xtop.xlim.o1p) - v(xtop.xlim.o1n)
let cell2 = v(xtop.xlim.o2p) - v(xtop.xlim.o2n)
let cell3 = v(xtop.limp) - v(xtop.limn)
let lop = v(xtop.lop)
wrdata limiter_tran cell1 cell2 cell3 lop
.endc"]
set names {cell0_level cell1_level cell2_level cell3_level}
foreach cell {1 2 3} {
    lappend names cell${cell}_gain cell${cell}_pole_hz cell${cell}_corner_hz
}
set limiter [measure::log_values $log $names]
set table [measure::read_table [file join $folder limiter_tran]]
set times [measure::column $table time]
foreach cell {1 2 3} {
    dict set limiter cell${cell}_swing [model::swing $times [measure::column $table cell$cell] 10e-6]
}
set driver_delay [model::crossing_delay $times [measure::column $table cell3] 0 [measure::column $table lop] [expr {$vdd / 2.0}] 10e-6]

# detector
# The top gates are tied to vsw or vdd and the quad sees a differential
# voltage around vtk. State 1 is the half cycle in which lop is high.
set detector {}
foreach state {1 0} {
    set gates [expr {$state ? "vgp gp vdd 0\nvgn gn vsw 0" : "vgp gp vsw 0\nvgn gn vdd 0"}]
    set log [run_deck detector_$state "$transistors
vdd vdd 0 {vdd}
vdet vdd vdddet 0
iref vdd iref 2u
ciref iref 0 2p
xbias vdd 0 iref vbn vbp vpr vcm vsw vtk fmfsk_bias
$gates
.param drive=0 probe=0
vdiff diff 0 0
btkp tkpheld 0 v = v(vtk) + 0.5 * v(diff)
btkn tkn 0 v = v(vtk) - 0.5 * v(diff)
vprobe tkp tkpheld dc 0 ac {probe}
vlop lop 0 dc {vdd / 2} ac {drive}
vlon lon 0 dc {vdd / 2}
xdet vdddet 0 lop lon gp gn tkp tkn pdp pdn fmfsk_detector
.control
dc vdiff -0.6 0.6 0.005
meas dc centre_$state find v(pdp) at=0
meas dc upper_$state find v(pdp) at=0.6
meas dc lower_$state find v(pdp) at=-0.6
meas dc current_$state find i(vdet) at=0
let slope = deriv(v(pdp))
meas dc slope_$state find slope at=0
meas dc vtk_$state find v(vtk) at=0
alterparam drive=1
reset
ac lin 1 $carrier $carrier
let coupling = abs(imag(i(vprobe))) / (2 * pi * $carrier)
echo \"coupling_$state = \$&coupling\"
alterparam drive=0
alterparam probe=1
reset
ac lin 1 $carrier $carrier
let node = abs(imag(i(vprobe))) / (2 * pi * $carrier)
echo \"node_$state = \$&node\"
.endc"]
    set names {}
    foreach quantity {centre upper lower current slope vtk coupling node} {
        lappend names ${quantity}_$state
    }
    set detector [dict merge $detector [measure::log_values $log $names]]
}
dict with detector {
    set detector_current $current_1
    set detector_centre $centre_1
    set detector_slope $slope_1
    set detector_swing [expr {0.5 * ($upper_1 - $lower_1)}]
    set quad_capacitance [expr {0.5 * ($coupling_0 + $coupling_1)}]
    set gate_capacitance [expr {0.5 * ($node_0 + $node_1) - $quad_capacitance}]
    set tank_level $vtk_1
}

# filter and buffer
# The pole is taken twice, from an ideal source and through 62 kohm, which
# separates the filter's resistance from its capacitance.
set source_resistance 62e3
set log [run_deck filter "$transistors
vdd vdd 0 {vdd}
iref vdd iref 2u
ciref iref 0 2p
xbias vdd 0 iref vbn vbp vpr vcm vsw vtk fmfsk_bias
.param series=1m
vin in 0 dc 0.3 ac 1
rsource in filterin {series}
xfilt vdd 0 filterin dout vbp fmfsk_filter
cload dout 0 10p
rload dout 0 1meg
.control
dc vin 0.2 0.4 0.01
meas dc low find v(dout) at=0.2
meas dc high find v(dout) at=0.4
ac dec 100 100 1meg
let response = mag(v(dout))
meas ac flat find response at=100
let edge = flat / sqrt(2)
meas ac direct_hz when response=edge fall=1
alterparam series=$source_resistance
reset
ac dec 100 100 1meg
let response = mag(v(dout))
meas ac flat_series find response at=100
let edge = flat_series / sqrt(2)
meas ac series_hz when response=edge fall=1
.endc"]
set filter [measure::log_values $log {low high direct_hz series_hz}]
dict with filter {
    set buffer_gain [expr {($high - $low) / 0.2}]
    set buffer_offset [expr {$low - $buffer_gain * 0.2}]
    set filter_capacitance [expr {(1.0 / $series_hz - 1.0 / $direct_hz) / (2 * acos(-1) * $source_resistance)}]
    set filter_resistance [expr {1.0 / (2 * acos(-1) * $direct_hz * $filter_capacitance)}]
}

# parameters
report vtk_v $tank_level
foreach cell {1 2 3} {
    foreach quantity {gain pole_hz corner_hz swing} {
        report cell${cell}_$quantity [dict get $limiter cell${cell}_$quantity]
    }
}
report driver_delay_ns [expr {1e9 * $driver_delay}]
report detector_current_ua [expr {1e6 * $detector_current}]
report detector_centre_v $detector_centre
report detector_slope $detector_slope
report detector_swing_v $detector_swing
report quad_cap_pf [expr {1e12 * $quad_capacitance}]
report gate_cap_pf [expr {1e12 * $gate_capacitance}]
report filter_resistance_kohm [expr {1e-3 * $filter_resistance}]
report filter_cap_pf [expr {1e12 * $filter_capacitance}]
report buffer_gain $buffer_gain
report buffer_offset_mv [expr {1e3 * $buffer_offset}]

# model chain
set cells {}
foreach cell {1 2 3} {
    append cells [format ".model cell%d fmfsk_gain_cell_va gain=%.6g pole_hz=%.6g corner_hz=%.6g swing=%.6g level=%.6g\n" \
        $cell [dict get $limiter cell${cell}_gain] [dict get $limiter cell${cell}_pole_hz] \
        [dict get $limiter cell${cell}_corner_hz] [dict get $limiter cell${cell}_swing] [dict get $limiter cell${cell}_level]]
}
set model_chain ".include $env(SIGNOFF_HEADER)
.include $board
vcm vcm 0 [dict get $limiter cell0_level]
rtp inp vcm 750
rtn inn vcm 750
vtk vtk 0 $tank_level
$cells
.model driver fmfsk_driver_va supply={vdd} delay=[format %.6g $driver_delay]
.model detector fmfsk_detector_va supply={vdd} current=[format %.6g $detector_current] centre=[format %.6g $detector_centre] slope=[format %.6g $detector_slope] swing=[format %.6g $detector_swing]
.model filter fmfsk_filter_va resistance=[format %.6g $filter_resistance] capacitance=[format %.6g $filter_capacitance] gain=[format %.6g $buffer_gain] offset=[format %.6g $buffer_offset]
n1 inp inn o1p o1n cell1
n2 o1p o1n o2p o2n cell2
n3 o2p o2n limp limn cell3
n4 limp limn lop lon driver
cq1 lop tkp [format %.6g $quad_capacitance]
cq2 lon tkn [format %.6g $quad_capacitance]
cgp tkp vtk [format %.6g $gate_capacitance]
cgn tkn vtk [format %.6g $gate_capacitance]
n5 lop lon tkp tkn pdp detector
n6 pdp dout filter"
