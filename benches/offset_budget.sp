gain cell output offset per contributor
vdd vdd 0 {vdd}
iref vdd iref 2u
ciref iref 0 2p
xbias vdd 0 iref vbn vbp vpr vcm vsw vtk fmfsk_bias

.include ../cells/fmfsk_gain_cell.sp
.include ../cells/fmfsk_pseudo_res.sp

* cell under test with its offset sources
* This is cells/fmfsk_gain_cell.sp with a controlled source in series with one
* gate of each matched pair (the p-side device) and with the load xrp. Every
* other line must stay exactly as in the cell, so a change to the cell is
* copied here.
.subckt fmfsk_gain_cell_offset vdd vss inp inn outp outn vbn vbp vpr sump sumn extp extn frontp frontn nextp nextn start
+ off_a off_b off_bleed off_source off_load off_sense_in off_sense_out off_cascode

* loads
eload vddload vdd off_load 0 1
xrp vddload outp vss rppd w=0.5u l=404u
xrn vdd outn vss rppd w=0.5u l=404u

* output sources on the level loop
esource levsource lev off_source 0 1
xmo1 outp levsource vdd vdd sg13_lv_pmos w=3u l=6u ng=3
xmo2 outn lev vdd vdd sg13_lv_pmos w=3u l=6u ng=3

* level loop
esenseout nextsense nextp off_sense_out 0 1
esensein extsense extp off_sense_in 0 1
xso1 vdd nextsense tsp vss sg13_lv_nmos w=1u l=4u
xse1 lev extsense tsp vss sg13_lv_nmos w=5u l=4u ng=5
xts1a tsp vbn tsp1 vss sg13_lv_nmos w=2u l=1u
xts1b tsp1 vbn vss vss sg13_lv_nmos w=2u l=1u
xso2 vdd nextn tsn vss sg13_lv_nmos w=1u l=4u
xse2 lev extn tsn vss sg13_lv_nmos w=5u l=4u ng=5
xts2a tsn vbn tsn1 vss sg13_lv_nmos w=2u l=1u
xts2b tsn1 vbn vss vss sg13_lv_nmos w=2u l=1u
xld lev lev vdd vdd sg13_lv_pmos w=1u l=6u
xlfa lev vbn lf1 vss sg13_lv_nmos w=2u l=1u
xlfb lf1 vbn lf2 vss sg13_lv_nmos w=2u l=1u
xlfc lf2 vbn vss vss sg13_lv_nmos w=2u l=1u

* cascodes
ecascode vcgcascode vcg off_cascode 0 1
xmc1 outp vcgcascode sump vss sg13_lv_nmos w=25u l=0.5u ng=4
xmc2 outn vcg sumn vss sg13_lv_nmos w=25u l=0.5u ng=4

* pair a
ea inpa inp off_a 0 1
xm1 sumn inpa taila vss sg13_lv_nmos w=20u l=0.5u ng=4
xm2 sump inn taila vss sg13_lv_nmos w=20u l=0.5u ng=4
xm5 taila vbn vss vss sg13_lv_nmos w=18u l=1u ng=9

* pair b, crossed
eb extb extp off_b 0 1
xm3 sump extb tailb vss sg13_lv_nmos w=14u l=0.35u ng=4
xm4 sumn extn tailb vss sg13_lv_nmos w=14u l=0.35u ng=4
xm6 tailb vbn vss vss sg13_lv_nmos w=16u l=1u ng=8

* bleed sources into the summing nodes
ebleed vblbleed vbl off_bleed 0 1
xm7 sump vblbleed vdd vdd sg13_lv_pmos w=18u l=7u ng=9
xm8 sumn vbl vdd vdd sg13_lv_pmos w=18u l=7u ng=9
xbd vbl vbl vdd vdd sg13_lv_pmos w=2u l=7u
xbfa vbl vbn bf1 vss sg13_lv_nmos w=2u l=1u
xbfb bf1 vbn vss vss sg13_lv_nmos w=2u l=1u

* cascode gate from the cell's own tail
xmg1 vcg vbp vdd vdd sg13_lv_pmos w=4u l=2u
xmg2 vcg vcg taila vss sg13_lv_nmos w=0.5u l=1.4u

* output clamp
xmk1 outp outp outn vss sg13_lv_nmos w=2u l=0.5u
xmk2 outn outn outp vss sg13_lv_nmos w=2u l=0.5u

* offset extractor
xprp inp extp vdd vss vpr skp frontp fmfsk_pseudo_res
xskp skp vpr vss vss sg13_lv_nmos w=0.5u l=4u
xprn inn extn vdd vss vpr skn frontn fmfsk_pseudo_res
xskn skn vpr vss vss sg13_lv_nmos w=0.5u l=4u
xcep1 extp vss cap_cmim w=57.7u l=57.7u
xcep2 extp vss cap_cmim w=57.7u l=57.7u
xcen1 extn vss cap_cmim w=57.7u l=57.7u
xcen2 extn vss cap_cmim w=57.7u l=57.7u

* precharge
xpcp extp start inp vdd sg13_lv_pmos w=0.5u l=0.5u
xpcn extn start inn vdd sg13_lv_pmos w=0.5u l=0.5u

.ends fmfsk_gain_cell_offset

* previous cell, as its output level with no offset
ecm cm 0 vcm 0 1
vinp inp cm dc 0 ac 0.5
vinn cm inn dc 0 ac 0.5

* offset sources, one for each contributor
vpair_a off_a 0 0
vpair_b off_b 0 0
vbleed off_bleed 0 0
vsource off_source 0 0
vload off_load 0 0
vsense_in off_sense_in 0 0
vsense_out off_sense_out 0 0
vcascode off_cascode 0 0
vdc_load off_dc_load 0 0

x1 vdd 0 inp inn outp outn vbn vbp vpr sump sumn extp extn frontp frontn nextfrontp nextfrontn vdd
+ off_a off_b off_bleed off_source off_load off_sense_in off_sense_out off_cascode fmfsk_gain_cell_offset

* next cell, with the dc load that the limiter hangs on the cell under test
edc nextdc nextp off_dc_load 0 1
xdlp sump nextdc taild 0 sg13_lv_nmos w=3u l=1u
xdln sumn nextn taild 0 sg13_lv_nmos w=3u l=1u
xtdl taild vbn 0 0 sg13_lv_nmos w=4u l=1u ng=2
x2 vdd 0 outp outn afterp aftern vbn vbp vpr nextsump nextsumn nextp nextn nextfrontp nextfrontn afterfrontp afterfrontn vdd fmfsk_gain_cell
xprp afterp storedp vdd 0 vpr skp afterfrontp fmfsk_pseudo_res
xskp skp vpr 0 0 sg13_lv_nmos w=0.5u l=4u
xprn aftern storedn vdd 0 vpr skn afterfrontn fmfsk_pseudo_res
xskn skn vpr 0 0 sg13_lv_nmos w=0.5u l=4u
xcsp1 storedp 0 cap_cmim w=57.7u l=57.7u
xcsp2 storedp 0 cap_cmim w=57.7u l=57.7u
xcsn1 storedn 0 cap_cmim w=57.7u l=57.7u
xcsn2 storedn 0 cap_cmim w=57.7u l=57.7u

.nodeset v(extp)=0.7 v(extn)=0.7 v(nextp)=0.7 v(nextn)=0.7 v(storedp)=0.7 v(storedn)=0.7
.nodeset v(x1.lev)=0.6 v(x2.lev)=0.6

.control
* kit mismatch coefficients
* Read from sg13g2_moslv_mismatch.lib (delvto_mm in V um, factuo_mm in um) and
* from the rppd card of resistors_mod_mismatch.lib (smm_rsh in % um, smm_w in
* um^1.5). The kit scales delvto and factuo by 1/sqrt(w l) of each device.
let avt_n = 3.9
let avt_p = 2.2
let abeta_n = 0.005
let abeta_p = 0.0033
let rsh_load = 0.015 / sqrt(0.5 * 404)
let w_load = 0.01 / sqrt(404) / 0.506
let load_rel = sqrt(2) * sqrt(rsh_load * rsh_load + w_load * w_load)

* the sweep's counters stay in the constant plot, since every op opens a plot
let out_v = vector(19)
let step = 0

* operating point
op
let out0 = v(outp) - v(outn)
let cell_offset0_mv = 1e3 * out0
echo "cell_offset0_mv = $&cell_offset0_mv"
let gm_a = @n.x1.xm2.nsg13_lv_nmos[gm]
let gm_b = @n.x1.xm3.nsg13_lv_nmos[gm]
let gm_bleed = @n.x1.xm7.nsg13_lv_pmos[gm]
let gm_source = @n.x1.xmo1.nsg13_lv_pmos[gm]
let gm_dc_load = @n.xdlp.nsg13_lv_nmos[gm]
let gm_cascode = @n.x1.xmc1.nsg13_lv_nmos[gm]
let id_a = abs(@n.x1.xm2.nsg13_lv_nmos[ids])
let id_b = abs(@n.x1.xm3.nsg13_lv_nmos[ids])
let id_bleed = abs(@n.x1.xm7.nsg13_lv_pmos[ids])
let id_source = abs(@n.x1.xmo1.nsg13_lv_pmos[ids])
let id_dc_load = abs(@n.xdlp.nsg13_lv_nmos[ids])
let v_load = v(vdd) - v(outp)
let i_load = abs(i(e.x1.eload))
let g_sum = @n.x1.xm2.nsg13_lv_nmos[gds] + @n.x1.xm3.nsg13_lv_nmos[gds] + @n.x1.xm7.nsg13_lv_pmos[gds] + @n.xdlp.nsg13_lv_nmos[gds]
let g_source_cascode = gm_cascode + @n.x1.xmc1.nsg13_lv_nmos[gmb]
let k_sum = g_source_cascode / (g_source_cascode + g_sum)
let g_cascode = @n.x1.xmc1.nsg13_lv_nmos[gds] * g_sum / (g_source_cascode + g_sum)
let g_out = i_load / v_load + @n.x1.xmo1.nsg13_lv_pmos[gds] + g_cascode
let t0 = k_sum * gm_dc_load / g_out
let gm_id_a = gm_a / id_a
let gm_id_b = gm_b / id_b
let gm_id_bleed = gm_bleed / id_bleed
let gm_id_source = gm_source / id_source
let gm_id_dc_load = gm_dc_load / id_dc_load
let r_out_kohm = 1e-3 / g_out
let load_kohm = 1e-3 * v_load / i_load
let gm_a_us = 1e6 * gm_a
let gm_b_us = 1e6 * gm_b
let gm_bleed_us = 1e6 * gm_bleed
let gm_source_us = 1e6 * gm_source
let gm_dc_load_us = 1e6 * gm_dc_load
let g_sum_us = 1e6 * g_sum
let g_out_us = 1e6 * g_out
echo "gm_a_us = $&gm_a_us"
echo "gm_b_us = $&gm_b_us"
echo "gm_bleed_us = $&gm_bleed_us"
echo "gm_source_us = $&gm_source_us"
echo "gm_dc_load_us = $&gm_dc_load_us"
echo "g_sum_us = $&g_sum_us"
echo "g_out_us = $&g_out_us"
echo "gm_id_a = $&gm_id_a"
echo "gm_id_b = $&gm_id_b"
echo "gm_id_bleed = $&gm_id_bleed"
echo "gm_id_source = $&gm_id_source"
echo "gm_id_dc_load = $&gm_id_dc_load"
echo "load_kohm = $&load_kohm"
echo "load_v = $&v_load"
echo "r_out_kohm = $&r_out_kohm"
echo "k_sum = $&k_sum"
echo "t0 = $&t0"

* one-sigma offset of each pair, in mV at the injected gate
* The current factor is referred to the gate through gm/Id only for the strong
* inversion sources, and for the loads the relative mismatch is turned into a
* series voltage through the load's own drop.
let sigma_pair_a = sqrt(2) * avt_n / sqrt(20 * 0.5)
let sigma_pair_b = sqrt(2) * avt_n / sqrt(14 * 0.35)
let beta_bleed = 1e3 * sqrt(2) * abeta_p / sqrt(18 * 7) / gm_id_bleed
let sigma_bleed = sqrt(2 * avt_p * avt_p / (18 * 7) + beta_bleed * beta_bleed)
let beta_source = 1e3 * sqrt(2) * abeta_p / sqrt(3 * 6) / gm_id_source
let sigma_source = sqrt(2 * avt_p * avt_p / (3 * 6) + beta_source * beta_source)
let sigma_load = 1e3 * load_rel * v_load
let sigma_sense_in = sqrt(2) * avt_n / sqrt(5 * 4)
let sigma_sense_out = sqrt(2) * avt_n / sqrt(1 * 4)
let sigma_cascode = sqrt(2) * avt_n / sqrt(25 * 0.5)
let sigma_dc_load = sqrt(2) * avt_n / sqrt(3 * 1)

* hand gain from each gate to the output
* A current at a summing node reaches the cascode only in the share k_sum, the
* rest going into the drain conductance of the devices on that node.
let hand_pair_a = k_sum * gm_a / g_out / (1 + t0)
let hand_pair_b = k_sum * gm_b / g_out / (1 + t0)
let hand_bleed = k_sum * gm_bleed / g_out / (1 + t0)
let hand_source = gm_source / g_out / (1 + t0)
let hand_load = i_load / v_load / g_out / (1 + t0)
let hand_sense_in = 0
let hand_sense_out = 0
let hand_cascode = g_sum * gm_cascode / (g_source_cascode + g_sum) / g_out / (1 + t0)
let hand_dc_load = t0 / (1 + t0)

* output at +1 mV and -1 mV on each source in turn
* Step 0 is the rest point, and steps 2k - 1 and 2k drive source k.
while step < 19
  let contributor = floor((step + 1) / 2)
  let shift = 1m * (2 * (step - 2 * floor(step / 2)) - 1)
  alter vpair_a dc = shift * (abs(contributor - 1) lt 0.5)
  alter vpair_b dc = shift * (abs(contributor - 2) lt 0.5)
  alter vbleed dc = shift * (abs(contributor - 3) lt 0.5)
  alter vsource dc = shift * (abs(contributor - 4) lt 0.5)
  alter vload dc = shift * (abs(contributor - 5) lt 0.5)
  alter vsense_in dc = shift * (abs(contributor - 6) lt 0.5)
  alter vsense_out dc = shift * (abs(contributor - 7) lt 0.5)
  alter vcascode dc = shift * (abs(contributor - 8) lt 0.5)
  alter vdc_load dc = shift * (abs(contributor - 9) lt 0.5)
  op
  let const.out_v[step] = v(outp) - v(outn)
  let step = step + 1
end

* simulated gain and both estimates
setplot op1
let out_v = const.out_v
let hand_total = 0
let sim_total = 0

let pair_a_hand_mv = sigma_pair_a * hand_pair_a
let pair_a_gain_up = (out_v[1] - out_v[0]) / 1m
let pair_a_gain_down = (out_v[0] - out_v[2]) / 1m
let pair_a_sim_mv = sigma_pair_a * abs(pair_a_gain_up + pair_a_gain_down) / 2
let hand_total = hand_total + pair_a_hand_mv * pair_a_hand_mv
let sim_total = sim_total + pair_a_sim_mv * pair_a_sim_mv
echo "pair_a_sigma_mv = $&sigma_pair_a"
echo "pair_a_hand_gain = $&hand_pair_a"
echo "pair_a_hand_mv = $&pair_a_hand_mv"
echo "pair_a_gain_up = $&pair_a_gain_up"
echo "pair_a_gain_down = $&pair_a_gain_down"
echo "pair_a_sim_mv = $&pair_a_sim_mv"

let pair_b_hand_mv = sigma_pair_b * hand_pair_b
let pair_b_gain_up = (out_v[3] - out_v[0]) / 1m
let pair_b_gain_down = (out_v[0] - out_v[4]) / 1m
let pair_b_sim_mv = sigma_pair_b * abs(pair_b_gain_up + pair_b_gain_down) / 2
let hand_total = hand_total + pair_b_hand_mv * pair_b_hand_mv
let sim_total = sim_total + pair_b_sim_mv * pair_b_sim_mv
echo "pair_b_sigma_mv = $&sigma_pair_b"
echo "pair_b_hand_gain = $&hand_pair_b"
echo "pair_b_hand_mv = $&pair_b_hand_mv"
echo "pair_b_gain_up = $&pair_b_gain_up"
echo "pair_b_gain_down = $&pair_b_gain_down"
echo "pair_b_sim_mv = $&pair_b_sim_mv"

let bleed_hand_mv = sigma_bleed * hand_bleed
let bleed_gain_up = (out_v[5] - out_v[0]) / 1m
let bleed_gain_down = (out_v[0] - out_v[6]) / 1m
let bleed_sim_mv = sigma_bleed * abs(bleed_gain_up + bleed_gain_down) / 2
let hand_total = hand_total + bleed_hand_mv * bleed_hand_mv
let sim_total = sim_total + bleed_sim_mv * bleed_sim_mv
echo "bleed_sigma_mv = $&sigma_bleed"
echo "bleed_hand_gain = $&hand_bleed"
echo "bleed_hand_mv = $&bleed_hand_mv"
echo "bleed_gain_up = $&bleed_gain_up"
echo "bleed_gain_down = $&bleed_gain_down"
echo "bleed_sim_mv = $&bleed_sim_mv"

let source_hand_mv = sigma_source * hand_source
let source_gain_up = (out_v[7] - out_v[0]) / 1m
let source_gain_down = (out_v[0] - out_v[8]) / 1m
let source_sim_mv = sigma_source * abs(source_gain_up + source_gain_down) / 2
let hand_total = hand_total + source_hand_mv * source_hand_mv
let sim_total = sim_total + source_sim_mv * source_sim_mv
echo "source_sigma_mv = $&sigma_source"
echo "source_hand_gain = $&hand_source"
echo "source_hand_mv = $&source_hand_mv"
echo "source_gain_up = $&source_gain_up"
echo "source_gain_down = $&source_gain_down"
echo "source_sim_mv = $&source_sim_mv"

let load_hand_mv = sigma_load * hand_load
let load_gain_up = (out_v[9] - out_v[0]) / 1m
let load_gain_down = (out_v[0] - out_v[10]) / 1m
let load_sim_mv = sigma_load * abs(load_gain_up + load_gain_down) / 2
let hand_total = hand_total + load_hand_mv * load_hand_mv
let sim_total = sim_total + load_sim_mv * load_sim_mv
echo "load_sigma_mv = $&sigma_load"
echo "load_hand_gain = $&hand_load"
echo "load_hand_mv = $&load_hand_mv"
echo "load_gain_up = $&load_gain_up"
echo "load_gain_down = $&load_gain_down"
echo "load_sim_mv = $&load_sim_mv"

let sense_in_hand_mv = sigma_sense_in * hand_sense_in
let sense_in_gain_up = (out_v[11] - out_v[0]) / 1m
let sense_in_gain_down = (out_v[0] - out_v[12]) / 1m
let sense_in_sim_mv = sigma_sense_in * abs(sense_in_gain_up + sense_in_gain_down) / 2
let hand_total = hand_total + sense_in_hand_mv * sense_in_hand_mv
let sim_total = sim_total + sense_in_sim_mv * sense_in_sim_mv
echo "sense_in_sigma_mv = $&sigma_sense_in"
echo "sense_in_hand_gain = $&hand_sense_in"
echo "sense_in_hand_mv = $&sense_in_hand_mv"
echo "sense_in_gain_up = $&sense_in_gain_up"
echo "sense_in_gain_down = $&sense_in_gain_down"
echo "sense_in_sim_mv = $&sense_in_sim_mv"

let sense_out_hand_mv = sigma_sense_out * hand_sense_out
let sense_out_gain_up = (out_v[13] - out_v[0]) / 1m
let sense_out_gain_down = (out_v[0] - out_v[14]) / 1m
let sense_out_sim_mv = sigma_sense_out * abs(sense_out_gain_up + sense_out_gain_down) / 2
let hand_total = hand_total + sense_out_hand_mv * sense_out_hand_mv
let sim_total = sim_total + sense_out_sim_mv * sense_out_sim_mv
echo "sense_out_sigma_mv = $&sigma_sense_out"
echo "sense_out_hand_gain = $&hand_sense_out"
echo "sense_out_hand_mv = $&sense_out_hand_mv"
echo "sense_out_gain_up = $&sense_out_gain_up"
echo "sense_out_gain_down = $&sense_out_gain_down"
echo "sense_out_sim_mv = $&sense_out_sim_mv"

let cascode_hand_mv = sigma_cascode * hand_cascode
let cascode_gain_up = (out_v[15] - out_v[0]) / 1m
let cascode_gain_down = (out_v[0] - out_v[16]) / 1m
let cascode_sim_mv = sigma_cascode * abs(cascode_gain_up + cascode_gain_down) / 2
let hand_total = hand_total + cascode_hand_mv * cascode_hand_mv
let sim_total = sim_total + cascode_sim_mv * cascode_sim_mv
echo "cascode_sigma_mv = $&sigma_cascode"
echo "cascode_hand_gain = $&hand_cascode"
echo "cascode_hand_mv = $&cascode_hand_mv"
echo "cascode_gain_up = $&cascode_gain_up"
echo "cascode_gain_down = $&cascode_gain_down"
echo "cascode_sim_mv = $&cascode_sim_mv"

let dc_load_hand_mv = sigma_dc_load * hand_dc_load
let dc_load_gain_up = (out_v[17] - out_v[0]) / 1m
let dc_load_gain_down = (out_v[0] - out_v[18]) / 1m
let dc_load_sim_mv = sigma_dc_load * abs(dc_load_gain_up + dc_load_gain_down) / 2
let hand_total = hand_total + dc_load_hand_mv * dc_load_hand_mv
let sim_total = sim_total + dc_load_sim_mv * dc_load_sim_mv
echo "dc_load_sigma_mv = $&sigma_dc_load"
echo "dc_load_hand_gain = $&hand_dc_load"
echo "dc_load_hand_mv = $&dc_load_hand_mv"
echo "dc_load_gain_up = $&dc_load_gain_up"
echo "dc_load_gain_down = $&dc_load_gain_down"
echo "dc_load_sim_mv = $&dc_load_sim_mv"

let hand_total_mv = sqrt(hand_total)
let sim_total_mv = sqrt(sim_total)
echo "hand_total_mv = $&hand_total_mv"
echo "sim_total_mv = $&sim_total_mv"

* carrier gain of the cell
alter vdc_load dc = 0
ac lin 1 455k 455k
let gain_455k = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
echo "gain_455k = $&gain_455k"
.endc
.end
