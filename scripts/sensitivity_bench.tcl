set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here measure.tcl]
source [file join $here model.tcl]
source [file join $here sensitivity.tcl]
set bench "sensitivity bench"

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq {}} {
        error "$bench: $name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
cd $folder
set vdd $env(SIGNOFF_VDD)
foreach library {fmfskifstrip fmfskifstrip_envelope} {
    if {![file readable [file join $root build model $library.osdi]]} {
        error "$bench: build/model/$library.osdi is missing, run make first"
    }
}

source [file join $here model_blocks.tcl]

# record settings
set bit_period $sensitivity::bit_period
set lead_time 272.5e-6
set first_centre [expr {$lead_time + 0.5 * $bit_period}]
set output_step 5e-6
set delays {}
for {set delay 0} {$delay <= 200} {incr delay 5} {
    lappend delays [expr {$delay * 1e-6}]
}
set envelope_step 2e-6
set limiter_sample 2e-6
set source_sample 10e-6
set passband_sample 50e-9
set highest [expr {$carrier + $sensitivity::deviation}]
set passband_step [expr {floor(1e12 / (100 * $highest)) * 1e-12}]
set calibration_levels {20e-6 40e-6}
set calibration_bits 32
set curve_levels {}
for {set step 0} {$step < 10} {incr step} {
    lappend curve_levels [expr {5e-6 * 2 ** (0.5 * $step)}]
}
set settle 150e-6
set start_level 30e-6
set bracket_factor 1.5
set resolution 1.12

# The header's gear and reltol 1e-4 take about three times the steps on a
# noisy envelope, which holds no LC for the trapezoidal rule to detune. The
# noisy passband records take reltol 1e-3 for the same reason, and keep
# gear and the step of a hundredth of the carrier period.
set envelope_options ".options method=trap reltol=1e-3 interp"
set passband_options ".options reltol=1e-3 interp"

# limiter noise
# The noise bench's own deck, with the corner's models and cells.
set stream [open [file join $root benches noise.sp] r]
set noise_deck [read $stream]
close $stream
regsub {^[^\n]*\n} $noise_deck {} noise_deck
regsub {\.end\s*$} [string trimright $noise_deck] {} noise_deck
set log [run_deck limiter_noise "$transistors\n$noise_deck"]
set limiter_density [expr {1e-9 * [dict get [measure::log_values $log en_nv_rthz] en_nv_rthz]}]

# the source's 1.5 kohm, halved at the pins by the termination
set source_resistance 1500.0
set source_density [expr {0.5 * [sensitivity::thermal_density $source_resistance $env(SIGNOFF_TEMP)]}]

# envelope chain
# Nodes pi and pq carry the envelope at the pins, lopi and lopq the drive.
set tank_capacitance [expr {$ctank + $quad_capacitance + $gate_capacitance}]
set envelope_chain ".include $env(SIGNOFF_HEADER)\n"
foreach cell {1 2 3} {
    append envelope_chain [format ".model cell%d fmfsk_gain_cell_env gain=%.6g pole_hz=%.6g corner_hz=%.6g swing=%.6g carrier=%.6g\n" \
        $cell [dict get $limiter cell${cell}_gain] [dict get $limiter cell${cell}_pole_hz] \
        [dict get $limiter cell${cell}_corner_hz] [dict get $limiter cell${cell}_swing] $carrier]
}
append envelope_chain ".model driver fmfsk_driver_env supply={vdd} delay=[format %.6g $driver_delay] carrier=[format %.6g $carrier]
.model tank fmfsk_tank_env resistance=[format %.6g $resistance] inductance=[format %.6g $inductance] capacitance=[format %.6g $tank_capacitance] coupling=[format %.6g $quad_capacitance] carrier=[format %.6g $carrier]
.model detector fmfsk_detector_env current=[format %.6g $detector_current] centre=[format %.6g $detector_centre] slope=[format %.6g $detector_slope] swing=[format %.6g $detector_swing]
.model filter fmfsk_filter_va resistance=[format %.6g $filter_resistance] capacitance=[format %.6g $filter_capacitance] gain=[format %.6g $buffer_gain] offset=[format %.6g $buffer_offset]
n1 pi pq o1i o1q cell1
n2 o1i o1q o2i o2q cell2
n3 o2i o2q o3i o3q cell3
n4 o3i o3q lopi lopq driver
n5 lopi lopq tki tkq tank
n6 lopi lopq tki tkq pdp detector
n7 pdp dout filter
cload dout 0 10p
rload dout 0 1meg
$envelope_options"

# envelope tank phase slope
# Two steady carriers 500 Hz either side of the tank's centre, as for
# the passband form.
set tank_centre [expr {1.0 / (2 * acos(-1) * sqrt($inductance * $tank_capacitance))}]
set expected_slope [model::tank_slope $resistance $inductance $tank_capacitance]
set sides {}
foreach side {-500 500} {
    lappend sides [format %.6f [expr {$tank_centre + $side - $carrier}]]
}
set offsets {-6000 0 6000}
set runs {}
set index 0
foreach offset [concat $sides $offsets] {
    append runs "alterparam offset=$offset
reset
tran 1u 400u 0 $envelope_step
let drive = cph(v(lopi) + j(v(lopq)))
let tank = cph(v(tki) + j(v(tkq)))
meas tran drive_$index find drive at=400u
meas tran tank_$index find tank at=400u
meas tran dout_$index find v(dout) at=400u
"
    incr index
}
set log [run_deck envelope_carriers "$envelope_chain
.param offset=0
bpi pi 0 v = 1m * cos(2 * pi * offset * time)
bpq pq 0 v = 1m * sin(2 * pi * offset * time)
.control
$runs.endc"]
set names {}
foreach index {0 1 2 3 4} {
    lappend names drive_$index tank_$index dout_$index
}
set found [measure::log_values $log $names]
set points {}
foreach index {0 1} offset $sides {
    lappend points [list [expr {$carrier + $offset}] [model::wrap [expr {[dict get $found tank_$index] - [dict get $found drive_$index]}]]]
}
set envelope_slope [model::phase_slope {*}$points]
set envelope_levels {}
foreach index {2 3 4} {
    lappend envelope_levels [dict get $found dout_$index]
}
set envelope_kd [model::demodulation_constant $offsets $envelope_levels]

# passband demodulation constant, for the envelope's
set runs {}
foreach index {0 1 2} offset $offsets {
    append runs "alterparam offset=$offset
reset
tran $passband_step 170u
meas tran dout_$index avg v(dout) from=[format %.9g [expr {170e-6 - 20 / $carrier}]] to=170u
"
}
set log [run_deck passband_carriers "$model_chain
.param offset=0
vsig sp sn dc 0 sin(0 2m {carrier + offset})
.save v(dout)
.control
$runs.endc"]
set found [measure::log_values $log {dout_0 dout_1 dout_2}]
set passband_levels [list [dict get $found dout_0] [dict get $found dout_1] [dict get $found dout_2]]
set passband_kd [model::demodulation_constant $offsets $passband_levels]

report envelope_tank_centre_khz [expr {1e-3 * $tank_centre}]
report envelope_phase_slope_mrad_per_khz [expr {1e6 * $envelope_slope}]
report expected_slope_mrad_per_khz [expr {1e6 * $expected_slope}]
report envelope_phase_slope_error_pct [model::error_pct $envelope_slope $expected_slope]
report envelope_kd_mv_per_khz $envelope_kd
report passband_kd_mv_per_khz $passband_kd
report envelope_kd_error_pct [model::error_pct $envelope_kd $passband_kd]

# records

# The deck text of a 2-FSK record. form is envelope or passband; filtered
# passes the signal and the source noise through the IF filter. noise is
# the rms scale of the limiter noise (0 for none). seeds are four
# generator seeds.
proc record_deck {form bits level noise filtered seeds name} {
    global envelope_chain model_chain carrier lead_time bit_period output_step
    global envelope_step passband_step limiter_sample source_sample passband_sample
    global limiter_density source_density envelope_options passband_options
    set points [join [model::phase_points $bits [list [expr {-$sensitivity::deviation}] $sensitivity::deviation] $bit_period $lead_time] " "]
    # two rows past the last bit, since the interpolated rows stop short of the end
    set stop [expr {$lead_time + [llength $bits] * $bit_period + 2 * $output_step}]
    set peak [expr {sqrt(2.0) * $level}]
    lassign $seeds seed1 seed2 seed3 seed4
    if {$form eq "passband"} {
        set rms [expr {$noise * [sensitivity::sample_rms $limiter_density $passband_sample real]}]
        return "$model_chain
$passband_options
vphase phase 0 pwl($points)
.model limiter_noise fmfsk_noise_env seed=$seed1 sample=$passband_sample rms=[format %.6g $rms]
nnoise noise limiter_noise
rnoise noise 0 1meg
bsig sp sn v = 2 * ([format %.6g $peak] * sin(2 * pi * [format %.6g $carrier] * time + v(phase)) + v(noise))
.save v(dout)
.control
set wr_singlescale
set wr_vecnames
tran $output_step [format %.9g $stop] 0 $passband_step
wrdata $name v(dout)
.endc"
    }
    set rms [expr {$noise * [sensitivity::sample_rms $limiter_density $limiter_sample envelope]}]
    set deck "$envelope_chain
vphase phase 0 pwl($points)
bsi si 0 v = [format %.6g $peak] * cos(v(phase))
bsq sq 0 v = [format %.6g $peak] * sin(v(phase))
.model limiter_i fmfsk_noise_env seed=$seed1 sample=$limiter_sample rms=[format %.6g $rms]
.model limiter_q fmfsk_noise_env seed=$seed2 sample=$limiter_sample rms=[format %.6g $rms]
nlimiteri nli limiter_i
nlimiterq nlq limiter_q
rlimiteri nli 0 1meg
rlimiterq nlq 0 1meg
"
    if {$filtered} {
        set rms [sensitivity::sample_rms $source_density $source_sample envelope]
        append deck ".model source_i fmfsk_noise_env seed=$seed3 sample=$source_sample rms=[format %.6g $rms]
.model source_q fmfsk_noise_env seed=$seed4 sample=$source_sample rms=[format %.6g $rms]
.model if_filter fmfsk_if_filter_env bandwidth=$sensitivity::if_bandwidth
nsourcei nsi source_i
nsourceq nsq source_q
rsourcei nsi 0 1meg
rsourceq nsq 0 1meg
bai ai 0 v = v(si) + v(nsi)
baq aq 0 v = v(sq) + v(nsq)
nfilteri ai fi if_filter
nfilterq aq fq if_filter
bpi pi 0 v = v(fi) + v(nli)
bpq pq 0 v = v(fq) + v(nlq)
"
    } else {
        append deck "bpi pi 0 v = v(si) + v(nli)
bpq pq 0 v = v(sq) + v(nlq)
"
    }
    append deck ".save v(dout)
.control
set wr_singlescale
set wr_vecnames
tran $output_step [format %.9g $stop] 0 $envelope_step
wrdata $name v(dout)
.endc"
    return $deck
}

proc run_record {form bits level noise filtered seeds name} {
    global folder
    run_deck $name [record_deck $form $bits $level $noise $filtered $seeds $name]
    set table [measure::read_table [file join $folder $name]]
    return [list [measure::column $table time] [measure::column $table v(dout)]]
}

# eye quality over the settled part of every bit
proc record_quality {record bits} {
    global lead_time bit_period settle
    lassign $record times values
    return [sensitivity::eye_q {*}[sensitivity::bit_windows $times $values $bits $lead_time $bit_period $settle]]
}

# calibration
# The passband model and the envelope run the same pattern at the pins,
# without the IF filter and the source noise, with the limiter noise alone.
# At each calibration level the envelope's limiter noise is scaled so that
# its eye quality matches the passband's, because the envelope carries the
# noise only within half its sample rate of the carrier.
lassign [sensitivity::pattern $calibration_bits $sensitivity::seed] calibration_pattern
set seeds {11 12 13 14}
set envelope_qualities {}
foreach level $curve_levels {
    set name [format envelope_noisy_%.0fnv [expr {1e9 * $level}]]
    lappend envelope_qualities [record_quality [run_record envelope $calibration_pattern $level 1 0 $seeds $name] $calibration_pattern]
}
foreach level $curve_levels quality $envelope_qualities {
    puts stderr [format "$bench: envelope at %.2f uV rms, eye quality %.3f" [expr {1e6 * $level}] $quality]
}
report limiter_density_nv_rthz [expr {1e9 * $limiter_density}]
report source_density_nv_rthz [expr {1e9 * $source_density}]

set noise_scales {}
foreach level $calibration_levels {
    set label [format %.0f [expr {1e6 * $level}]]
    set passband_quality [record_quality [run_record passband $calibration_pattern $level 1 0 $seeds passband_noisy_$label] $calibration_pattern]
    set matched [sensitivity::level_for $curve_levels $envelope_qualities $passband_quality]
    set scale [expr {$level / $matched}]
    lappend noise_scales $scale
    set calibrated [record_quality [run_record envelope $calibration_pattern $level $scale 0 $seeds envelope_calibrated_$label] $calibration_pattern]
    report passband_eye_quality_${label}uv $passband_quality
    report envelope_matched_${label}uv_uv [expr {1e6 * $matched}]
    report noise_scale_${label}uv $scale
    report calibrated_eye_quality_${label}uv $calibrated
}

# sampling delay
# From a noiseless record through the IF filter at the starting level.
lassign [sensitivity::pattern 64 $sensitivity::seed] eye_pattern
lassign [run_record envelope $eye_pattern $start_level 0 1 $seeds envelope_eye] times values
lassign [sensitivity::best_delay $times $values $first_centre $bit_period $eye_pattern $delays] delay opening
report sample_delay_us [expr {1e6 * $delay}]
report eye_opening_mv [expr {1e3 * $opening}]

# search
# Each level runs the same bits and the same noise, in chunks of bits
# with seeds of their own, and stops at the first error over the limit.
# Each chunk is sliced at the mean of its samples, because the noise pulls
# both bit levels towards the detector's level for noise alone.
proc level_errors {level} {
    global calibration_levels noise_scales first_centre delay bit_period bench
    set noise_scale [sensitivity::scale_at $calibration_levels $noise_scales $level]
    set state $sensitivity::seed
    set errors 0
    set bits 0
    set chunks [expr {$sensitivity::bits / $sensitivity::chunk}]
    for {set chunk 0} {$chunk < $chunks && $errors <= $sensitivity::error_limit} {incr chunk} {
        lassign [sensitivity::pattern $sensitivity::chunk $state] pattern state
        set base [expr {100 + 4 * $chunk}]
        set seeds [list $base [expr {$base + 1}] [expr {$base + 2}] [expr {$base + 3}]]
        lassign [run_record envelope $pattern $level $noise_scale 1 $seeds record] times values
        set samples [sensitivity::samples $times $values [expr {$first_centre + $delay}] $bit_period [llength $pattern]]
        set threshold [expr {[tcl::mathop::+ {*}$samples] / double([llength $samples])}]
        incr errors [sensitivity::errors $samples $pattern $threshold]
        incr bits [llength $pattern]
    }
    puts stderr [format "$bench: %.3f uV rms, noise scale %.3f, %d errors in %d bits" [expr {1e6 * $level}] $noise_scale $errors $bits]
    return [list $errors $bits]
}

# Until both ends are known, the next level is a step of the resolution
# beyond a level near the sensitivity, which closes the bracket if that
# level's outcome turns, and a step of the bracket factor beyond a level far
# from it. A closed bracket wider than the resolution is split at its
# geometric mean. A passing level costs the whole bit count, so the small
# step near the sensitivity saves the passing levels of a wide bracket.
set bracket {{} {}}
set level $start_level
set runs 0
while {1} {
    lassign [level_errors $level] errors bits
    incr runs
    set bracket [sensitivity::narrow $bracket $level $errors $sensitivity::error_limit]
    if {[sensitivity::closed $bracket $resolution]} {
        break
    }
    if {$runs >= 12} {
        error "$bench: no bracket after $runs levels, last $bracket"
    }
    if {[sensitivity::near $errors $bits $sensitivity::bits $sensitivity::error_limit]} {
        set factor $resolution
    } else {
        set factor $bracket_factor
    }
    set level [sensitivity::next_level $bracket $factor]
}
lassign $bracket failing passing
report failing_uv_rms [expr {1e6 * $failing}]
report noise_scale_at_sens [sensitivity::scale_at $calibration_levels $noise_scales $passing]
report sens_uv_rms [expr {1e6 * $passing}]
