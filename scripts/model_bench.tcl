set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here measure.tcl]
source [file join $here model.tcl]
set bench "model bench"

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq {}} {
        error "model bench: $name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
cd $folder
set vdd $env(SIGNOFF_VDD)
set osdi [file join $root build model fmfskifstrip.osdi]
if {![file readable $osdi]} {
    error "model bench: $osdi is missing, run make first"
}

source [file join $here model_blocks.tcl]

# The least-squares slope over carriers at -6, 0 and +6 kHz depends only on
# the outer two, so the centre carrier is not run: each whole-chain carrier
# costs a third of the bench's time.
set offsets {-6000 6000}
set settled 120e-6
set record 170e-6

# A hundredth of the period of the highest carrier in any record, rounded
# down to a picosecond.
set highest [expr {$carrier + 6000}]
set step [expr {floor(1e12 / (100 * $highest)) * 1e-12}]

# steady carriers at each offset, dout written to PREFIX_OFFSET
proc carrier_sweep {name chain prefix} {
    global offsets step record
    run_deck $name "$chain
.param offset=0
vsig sp sn dc 0 sin(0 2m {carrier + offset})
.save v(dout)
.control
set wr_singlescale
set wr_vecnames
foreach hz $offsets
  alterparam offset=\$hz
  reset
  tran $step $record
  wrdata ${prefix}_\$hz v(dout)
end
.endc"
}

# transistor demodulation constant
# A carrier whose operating point fell back to a transient one leaves the
# stored levels wherever the ramp put them, so such a run gives no figure.
# The transistors' step control runs at trtol 70, ten times ngspice's
# default, as in the whole-chain benches: half the time points, while each
# Newton solve and the operating point keep the configuration's reltol.
measure::require_direct_op [carrier_sweep transistors "$whole_chain\n.options trtol=70" transistors]

proc carrier_levels {prefix} {
    global folder offsets carrier settled
    set levels {}
    foreach offset $offsets {
        set table [measure::read_table [file join $folder ${prefix}_$offset]]
        lappend levels [measure::periods_mean [measure::column $table time] [measure::column $table v(dout)] $settled [expr {$carrier + $offset}]]
    }
    return $levels
}

set transistor_levels [carrier_levels transistors]
set transistor_kd [model::demodulation_constant $offsets $transistor_levels]

# model demodulation constant
carrier_sweep model_carriers $model_chain model
set model_levels [carrier_levels model]
set model_kd [model::demodulation_constant $offsets $model_levels]

# tank phase slope
# Two steady carriers 500 Hz either side of the model tank's own centre,
# with the quad's gates and both Cq across the tank.
set tank_capacitance [expr {$ctank + $quad_capacitance + $gate_capacitance}]
set tank_centre [expr {1.0 / (2 * acos(-1) * sqrt($inductance * $tank_capacitance))}]
set expected_slope [model::tank_slope $resistance $inductance $tank_capacitance]
set sides {}
foreach side {-500 500} {
    lappend sides [expr {$tank_centre + $side}]
}
set log [run_deck model_tank "$model_chain
.param frequency=$tank_centre
vsig sp sn dc 0 sin(0 2m {frequency})
.save v(lop) v(lon) v(tkp) v(tkn)
.control
set wr_singlescale
set wr_vecnames
foreach hz $sides
  alterparam frequency=\$hz
  reset
  tran $step 150u
  let drive = v(lop) - v(lon)
  let tank = v(tkp) - v(tkn)
  wrdata tank_\$hz drive tank
end
.endc"]
set points {}
foreach frequency $sides {
    set table [measure::read_table [file join $folder tank_$frequency]]
    set times [measure::column $table time]
    set drive [model::fundamental_phase $times [measure::column $table drive] $frequency 100e-6]
    set tank [model::fundamental_phase $times [measure::column $table tank] $frequency 100e-6]
    lappend points [list $frequency [model::wrap [expr {$tank - $drive}]]]
}
set slope [model::phase_slope {*}$points]

# 4-fsk record
set symbols [model::symbols $model::symbol_count $model::seed]
set highest_fsk [expr {$carrier + [lindex $model::deviations end]}]
set fsk_step [expr {floor(1e12 / (100 * $highest_fsk)) * 1e-12}]
set points [join [model::phase_points $symbols $model::deviations $model::symbol_period $model::lead_time] ", "]
set length [expr {$model::lead_time + $model::symbol_count * $model::symbol_period}]
set measures {}
for {set index 0} {$index < $model::symbol_count} {incr index} {
    set at [expr {$model::lead_time + ($index + 0.5) * $model::symbol_period + $model::latency}]
    append measures [format "meas tran symbol_%d find v(dout) at=%.9g\n" $index $at]
}
set log [run_deck model_fsk4 "$model_chain
bsig sp sn v = 2m * sin(2 * pi * $carrier * time + pwl(time, $points))
.save v(dout)
.control
tran $fsk_step [format %.9g $length]
$measures.endc"]
set samples [model::record_samples $log $model::symbol_count]
set separation [model::level_separation $symbols $samples]

# levels for the datasheet plot
set stream [open [file join $folder model_fsk4_levels] w]
puts $stream "# index symbol deviation_khz dout_v"
set index 0
foreach symbol $symbols sample $samples {
    puts $stream [format "%d %d %g %.6g" $index $symbol [expr {1e-3 * [lindex $model::deviations $symbol]}] $sample]
    incr index
}
close $stream

# figures
foreach offset $offsets level $transistor_levels modelled $model_levels {
    set label [string map {- m} $offset]
    report transistor_dout_${label}_v $level
    report model_dout_${label}_v $modelled
}
report transistor_kd_mv_per_khz $transistor_kd
report model_kd_mv_per_khz $model_kd
report kd_error_pct [model::error_pct $model_kd $transistor_kd]
report tank_centre_khz [expr {1e-3 * $tank_centre}]
report phase_slope_mrad_per_khz [expr {1e6 * $slope}]
report expected_slope_mrad_per_khz [expr {1e6 * $expected_slope}]
report phase_slope_error_pct [model::error_pct $slope $expected_slope]
report step_ns [expr {1e9 * $fsk_step}]
report steps_per_period [expr {1.0 / ($fsk_step * $highest_fsk)}]
report fsk4_sep_mv [expr {1e3 * $separation}]
