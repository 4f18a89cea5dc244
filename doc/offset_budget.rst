Offset budget
=============

Each gain cell (cells/fmfsk_gain_cell.sp, x1 to x3 in cells/fmfsk_limiter.sp) removes the DC at its input but passes its own mismatch to its outputs. A threshold error at the gate of a device that drives a summing node becomes a current gm times that error, of which the share k_sum reaches the cascode, the rest going into the drain conductance of pair A, pair B, the bleed and the DC load on that node. The output node turns that current into a voltage across R_out, the load in parallel with the output source and the cascode. The DC load pair that the limiter hangs on the summing nodes (xd2p and xd2n on x1, 3u/1u) has its gates on the next cell's stored input mean, which follows this cell's outputs at DC, so it closes a loop of gain T0 = k_sum gm_dc R_out around every offset. The gain from the gate of a summing-node device to the output is therefore k_sum gm R_out / (1 + T0), from the output source gm R_out / (1 + T0), and from the DC load's own gate T0 / (1 + T0).

The level loop (xso1, xso2, xse1, xse2 and their tails, the level diode xld and its feed) sets lev, which is shared by both output sources. Its mismatch moves the output level of both sides together, so it reaches the differential output only through the small asymmetry of the operating point. The bias tails xm5 and xm6, the cascode gate devices xmg1 and xmg2 and the bleed diode xbd serve both sides in the same way.

Mismatch coefficients
---------------------

The kit draws each device's threshold shift and current factor with a sigma of the coefficient over the square root of W L (total width of all fingers, in um2), and each rppd segment's sheet resistance and width with a sigma that falls with area and length. Every sigma in the contributor table is that of the difference between the two devices of a pair, so it is sqrt(2) times that of one device.

==============  ==========================  ============  ============================
Device          Kit parameter               Value         File
==============  ==========================  ============  ============================
sg13_lv_nmos    sg13g2_lv_nmos_delvto_mm    3.9 mV um     sg13g2_moslv_mismatch.lib
sg13_lv_nmos    sg13g2_lv_nmos_factuo_mm    0.5 % um      sg13g2_moslv_mismatch.lib
sg13_lv_pmos    sg13g2_lv_pmos_delvto_mm    2.2 mV um     sg13g2_moslv_mismatch.lib
sg13_lv_pmos    sg13g2_lv_pmos_factuo_mm    0.33 % um     sg13g2_moslv_mismatch.lib
rppd            smm_rsh, over sqrt(W L)     1.5 % um      resistors_mod_mismatch.lib
rppd            smm_w, over sqrt(L)         0.01 um^1.5   resistors_mod_mismatch.lib
==============  ==========================  ============  ============================

The files are under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models, and sg13g2_moslv_mod_mismatch.lib applies the coefficients (delvto and factuo of each instance). The kit also draws W and L of each transistor with 4 nm and 2 nm, independent of area, which is left out of the budget. The current factor is counted only for the bleeds and the output sources, which run in strong inversion, referred to the gate through their gm/Id at each corner. For pair A at gm/Id 28 it would add 0.08 mV to 1.74 mV. A load mismatch of dR/R is entered as a series voltage of dR/R times the load's drop (0.48, 0.41 and 0.56 V at tt, ss and ff), which is 0.20 % for the pair of 0.5u/404u loads.

Operating point
---------------

The small-signal figures come from the operating point of the cell under test in benches/offset_budget.sp (schematic cell, no mismatch).

==========================================  =======  =======  =======
Figure                                      tt       ss       ff
==========================================  =======  =======  =======
pair A gm (uS)                              110.4    116.0    110.3
pair A gm/Id (1/V)                          28.1     33.4     24.6
R_out (kohm)                                169.7    190.9    147.9
k_sum                                       0.887    0.904    0.871
T0                                          3.58     4.32     2.98
gain from pair A's gate to the output       3.63     3.77     3.57
carrier gain at 455 kHz                     15.5     18.9     13.1
==========================================  =======  =======  =======

T0 agrees with the 9.6 to 12.8 dB (3.0 to 4.4) that loop_gain reads on the DC load loop (design review, W3).

Contributors
------------

Each entry is the cell's one-sigma differential output offset in mV from one pair. The hand estimate is the pair's sigma times the gain from the formulas above with the gm, k_sum, R_out and T0 of the table. The simulated figure is the same sigma times the output change per mV of an offset in series with one gate (the mean of +1 mV and -1 mV), in the same deck. Both are schematic, from run B below.

=============================  ==============  ============  =============  =============  =============
Contributor                    Devices         Sigma at the  tt             ss             ff
                               (W/L)           gate (mV)     hand / sim     hand / sim     hand / sim
=============================  ==============  ============  =============  =============  =============
pair A                         xm1, xm2        1.74          6.33 / 6.35    6.57 / 6.59    6.22 / 6.24
                               (20u/0.5u)
pair B                         xm3, xm4        2.49          8.70 / 8.73    9.05 / 9.08    8.56 / 8.58
                               (14u/0.35u)
bleed sources                  xm7, xm8        0.28          0.37 / 0.37    0.37 / 0.37    0.36 / 0.37
                               (18u/7u)
output sources                 xmo1, xmo2      0.75          0.38 / 0.38    0.40 / 0.40    0.36 / 0.36
                               (3u/6u)
loads                          xrp, xrn        0.98, 0.84,   0.18 / 0.18    0.14 / 0.14    0.23 / 0.23
                               (0.5u/404u)     1.14
level sense, input side        xse1, xse2      1.23          0 / 0.002      0 / 0.001      0 / 0.001
                               (5u/4u)
level sense, output side       xso1, xso2      2.76          0 / 0.004      0 / 0.001      0 / 0.003
                               (1u/4u)
cascodes                       xmc1, xmc2      1.56          0.85 / 0.80    0.73 / 0.70    0.98 / 0.92
                               (25u/0.5u)
DC load of the limiter         xd2p, xd2n      3.18          2.49 / 2.49    2.59 / 2.59    2.38 / 2.39
                               (3u/1u)
root-sum-square                                              11.09 / 11.12  11.52 / 11.55  10.90 / 10.93
=============================  ==============  ============  =============  =============  =============

Pair B is the largest term, because its 4.9 um2 is half of pair A's area at nearly the same gm, and pairs A and B together make 94 % of the variance. The gains from +1 mV and -1 mV agree within 1 % for every contributor except the level sense pairs, whose output change is at the simulator's resolution. The hand and simulated figures agree within 1 %, and within 7 % for the cascodes, because both rest on the same operating point. They check the small-signal reasoning (the cascode share and the DC load loop), not the operating point itself. The cascodes are not in the plan's list of contributors and are kept here because the devices on each summing node have 16 to 21 uS of drain conductance, with pair A at only 0.12 to 0.15 V across it.

Totals and range
----------------

The budget is compared with the one-sigma output offset over the 20 fixed-seed mismatch samples of limiter_ac at each corner, as the sample standard deviation of cell1_offset_mv to cell3_offset_mv. ss sample 12 of the extracted limiter falls back to a transient operating point and is left out (19 samples). The range is pair A's 3 dB cancellation range from cell_sweep (range_mv).

================================================  =======  =======  =======  =====================
Figure                                            tt       ss       ff       Run
================================================  =======  =======  =======  =====================
budget, root-sum-square, simulated (mV)           11.12    11.55    10.93    B, schematic cell
limiter_ac, largest cell (mV)                     12.68    12.71    12.40    A1, extracted
limiter_ac, three cells pooled (mV)               11.15    11.45    10.83    A1, extracted
limiter_ac, largest cell (mV)                     12.83    13.16    12.54    A2, schematic
limiter_ac, three cells pooled (mV)               10.66    10.96    10.40    A2, schematic
cancellation range (mV)                           51.01    42.14    59.02    A1, schematic cell
range over the budget                             4.59     3.65     5.40
range over the largest cell, extracted            4.02     3.32     4.76
range over the largest cell, schematic            3.98     3.20     4.71
================================================  =======  =======  =======  =====================

The budget lies within 1 % of the pooled extracted offsets at every corner. The three cells of one corner spread from 8.5 to 12.7 mV extracted and from 7.8 to 13.2 mV on the schematic, which is the spread expected of a standard deviation taken over 20 samples (about 16 % one sigma), and the cell that reads lowest differs between the two netlists. The signoff run of the models configuration on commit 5b6c203 (outside CI, not made for this budget) read 8.3 to 12.5 mV extracted and the same ranges of 51.0, 42.1 and 59.0 mV, and signoff/pending records 7.6 to 10.3 mV for the schematic from a run that it does not name. The range is at least three times the one-sigma offset at every corner on every figure above. The margin is smallest at ss, where the largest cell of run A1 gives 3.32 and of run A2 3.20.

How the figures were made
-------------------------

benches/offset_budget.sp holds a copy of the gain cell (fmfsk_gain_cell_offset) with a voltage-controlled source in series with the gate of one device of each pair and with the load xrp, driven from a top-level source for each contributor. The copy must be kept equal to cells/fmfsk_gain_cell.sp in every other line. The cell under test has the next cell, its DC load pair and its stored levels around it as in cell_sweep, with its inputs on vcm. The deck prints the operating point figures, each contributor's sigma, hand gain, gain at +1 mV and -1 mV and both one-sigma figures, the root-sum-square totals and the carrier gain. The signoff configuration does not list this bench, so it was run from a private configuration that includes signoff/fmfskifstrip.toml and adds only the bench offset_budget. The deck reads the schematic cell at every corner, since the extracted limiter is flat.

====  =====================================================================  ==========  ==============================
Run   Command (outside CI, two runs at a time)                               Commit      Netlist
====  =====================================================================  ==========  ==============================
A1    signoff sim signoff/fmfskifstrip.toml limiter_ac cell_sweep -j 2       d277d78     extracted limiter, schematic
                                                                                         cell in cell_sweep
A2    signoff sim signoff/fmfskifstrip.toml limiter_ac --schematic -j 2      d277d78     schematic
B     signoff sim (private configuration) offset_budget -j 2                 58d29fb     schematic cell
====  =====================================================================  ==========  ==============================

Runs A1 and A2 use signoff's default seeds and the project's 20 samples a corner. Run B has no mismatch. Only tt, ss and ff were run. The following were not done: an offset injected into the extracted limiter, the budget at -20 C and 70 C at tt and at the crossings, the width and length mismatch of the transistors, the tails, the cascode gate devices, the level diode and its feed, the output clamps, the extractors and the precharge switches, and the previous cell's offset, which arrives through the cell's DC gain for its input offset (0.13) as about 1.4 mV and raises the total of cells 2 and 3 by about 0.1 mV.
