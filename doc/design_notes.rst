Design notes
============

Each entry is a failure met while designing a block, with its cause and the fix that was kept. Figures come from schematic simulations (ngspice 45, the kit's PSP and r3_cmc models) at the corner named. Runs made outside CI name their deck.

Gain cell
---------

Low cell gain from NMOS output conductance
   The plan assumed a drain resistance of 2 Mohm or more at each output. The kit's NMOS in weak inversion shows a drain conductance of about I/1 V that hardly falls with length (pair A at L 1 um gave 5.5 uS, pair B at L 8 um gave 2.2 uS at 4.5 uA, tt), and the first cell held about 17.4 dB at tt. A cross-coupled NMOS pair on the outputs took part of it back, but that positive feedback also acts at DC and made the operating point fail at ss. The cross pair is gone. An NMOS cascode on each side (xmc1, xmc2) now sits above the summing node of pair A and crossed pair B, and the bleed sources feed the summing nodes, so the drains of both pairs and of the bleed sources are hidden from the output. The neutralising capacitors went with it, because pair A's drain now sits on the cascode's source.

Room for the cascode at ff
   The output level sets the next cell's input level, so pair A's gate-source voltage is all the room that pair A's drain and the cascode share. With pair A at w=20u l=1u that room was about 0.2 V at ff and 70 C, the cascode was left with 40 to 70 mV, and the limiter gave 55.7 dB at ff. The halo implant raises the threshold of short devices (at 4 uA and W/L 20, VGS is 0.197 V at l=1u and 0.220 V at l=0.5u, ff), so pair A is now w=20u l=0.5u. At ff the split is 0.12 V for pair A and 0.08 to 0.10 V for the cascode.

Cascode-gate diode in moderate inversion
   The cascode gate is a diode on the cell's own tail fed by one PMOS unit. At 1 uA the diode cannot reach weak inversion at any practical size, so its VGS exceeds the weak-inversion estimate of UT ln(Jdiode/Jcascode). A diode of w=0.5u l=3u put the summing node 0.157 V above the tail at tt and starved the cascode. The diode is now w=0.5u l=1.4u, which holds pair A's drain-source voltage at 0.115 to 0.124 V at every corner.

Pair B in triode and the DC cancellation
   Pair B shares the summing node with pair A, so its drain-source voltage is pair A's plus the difference of their gate-source voltages. A long pair B (l=1u or 2u) has a lower threshold than the short pair A and went into triode (Vds 57 mV at tt). Narrowing it to raise its VGS made its gm per current fall, and a cell kept a DC gain of 2.6 (w=20u l=2u), which would pass a 20 mV input offset to the third cell as 135 mV. Pair B is now w=16u l=0.25u, deeper in weak inversion than pair A, so its gm matches (cell DC gain about 0.3 to 0.5 over the corners) and its shorter channel puts its VGS about 35 mV above pair A's. The 100 mV carrier then leaves pair B 2 mV of margin at ff (extractor bench). The price is area. Pair B's 4 um2 per device gives about 2 mV of threshold mismatch, each cell's own output offset reaches some 60 mV (one sigma) at ss, and the next pair A loses gain to it. Over 20 mismatch samples the limiter gain ranged from 46 to 70 dB at tt, 40 to 74 dB at ss and 41 to 64 dB at ff. At ff a cell output offset near 50 mV leaves the low side's cascode with about 50 mV. Doubling pair B's width made the ff spread worse (29 to 65 dB), so pair B's threshold mismatch is not the only cause, and the offset budget and the cascode room must be revisited together.

Gain at ff with a resistive load alone
   The cell gain is about gm/Id times the load drop, and at ff (gm/Id near 23, rppd 10 % low) a 0.56 V drop gives at most 21.3 dB before any loss. One PMOS unit on each output (xmo1, xmo2) now carries a quarter of pair A's current past the load, so the load is 206 kohm at a 0.6 V drop. The limiter gives 63.7 dB at ff and 61.1 dB at ff with 1.14 V, where the cascode keeps 70 to 83 mV. The project's 64 dB target is not met at those two points.

Gain at the ff crossing
   At ff, 70 C and 1.14 V the limiter gives 61.42 dB on the schematic, and the room left to the cascode is bounded by pair B's gate-source voltage, which pair B's drain and the cascode share. A search of the cell's sizes (private decks and signoff sim runs of limiter_ac at ff_low, ff, tt and ss on the schematic) found that moving the split with the diode xmg2 gains about 0.9 dB for every 10 mV, each of which comes out of pair B's margin under the strong carrier, that a longer cascode (l=1u) lowers the gain, and that moving more load current to the output sources buys gain at the cost of the upper corner at ss (xmo1 w=6u with 485 um loads: 64.31 dB at the crossing, 2.67 MHz at ss). The best variant shortened pair A to l=0.35u, pair B to l=0.18u and the diode to l=0.9u, with the vcm replica following, and took xmo1 to w=5u with 440 um loads. It read 64.52, 66.32, 71.90 and 77.43 dB at the crossing, ff, tt and ss, with an upper corner of 4.13, 3.53 and 3.07 MHz at ff, tt and ss, but pair B's gm fell 6 % below pair A's, the cell's DC gain rose from 0.67 to 1.28 at tt, and the strong-carrier shift at ss rose from 21.7 to 32.8 mV, beyond the 30 mV of extractor_shift. It was not taken in, and the crossing stays listed with 61.42 dB. Bringing pair B's gm back to pair A's at the shorter lengths was not tried.

End capacitance of the pseudo-resistor low-pass
   Raising the rhigh in front of each element from 1 Mohm to 4 Mohm cut its conductance on the cell output from 1.35 uS to 0.34 uS at ff, but the model puts half of the resistor's area on each end, about 64 fF on the cell output, and fhigh fell to 2.7 MHz at ss. The low-pass is now 2 Mohm and 1 pF (32 fF, 0.67 uS), and fhigh is 3.09 MHz at ss.

Input level replica and the shared mirror error
   The input level vcm comes from fmfsk_vcm_ref, a half cell at 1:4 with the same cascode, diode, summing node, bleed and load. The diode's unit of PMOS current flows into the tail, so the cell's load current is 8.5 NMOS units less 5.5 PMOS units and no 1:4 copy built from whole units has the same mix. The replica's mix (3 and 2 units into three loads) follows the cell's within about 6 % of its sensitivity, and at the three corners the three cell output levels sit within 10 to 18 mV of each other. A cell's common-mode gain is about -1 (the tails' drain conductance into the loads), so an input level error alternates in sign from cell to cell rather than dying out.

Gain under mismatch
   Over the 20 fixed-seed mismatch samples of limiter_ac, 8 samples at tt, 6 at ss and 1 at ff reach 60 dB. The worst are 32.3 dB at tt, 22.8 dB at ff and a transient fallback at ss (7 of 20 samples fall back there), and fhigh falls to 0.53 MHz. The differential offset that was blamed first is only one of three causes. They were separated with private copies of limiter_ac that switch off the mismatch of the tails (mm_ok=0 on xm5, xm6, xmta and xmtb) or tie vbn and vbp to ground through 1 uF. The table gives the samples at 60 dB or more and the worst gain.

   ==========================  ==============  ==============  ==============
   Case                        tt              ss              ff
   ==========================  ==============  ==============  ==============
   As drawn                    8, 32.3 dB      6, fallback     1, 22.8 dB
   Bias lines grounded         12, 33.3 dB     9, fallback     2, 30.9 dB
   Tails matched               12, 49.0 dB     12, fallback    7, 25.6 dB
   Both                        18, 55.8 dB     16, 48.7 dB     14, 56.6 dB
   ==========================  ==============  ==============  ==============

   The first cause is the output level. A cell's common-mode gain is -1.0 at ff, -1.2 at tt and -1.4 at ss (a 10 mV step on vcm, nominal), because the tails' drain conductance drives the loads. The cascode's room in cell k is therefore its own level error less twice the level error of cell k-1, and the tail mismatch (about 2 % of 9 uA in each 2u/1u unit stack) spreads the cell output levels from 0.58 to 0.82 V at ff. The cascode then keeps between 7 and 280 mV, and at ss a level error that grows by 1.4 per cell crushes the third cell. The tails cannot grow in area at the same current, because a 4u/2u finger carries 1.5 to 2.3 times the 2u/1u unit across the corners, and a limiter built with them lost its levels at tt and ss.

   The second cause is the carrier on vbn and vbp. The driver couples its signal into both lines, and a cell with a DC input offset turns the ripple of its tail currents into a differential signal, which closes a loop around the limiter. With both lines grounded, fhigh stays above 3 MHz in every sample whose operating point converges. The third cause is the differential offset of pairs A and B against the 80 to 95 mV that the cascode has at ff.

   No size change within the present device list improved the spread. A cascode-gate diode that sets pair A's drain to about 3 UT, with pair B at w=32u l=0.13u to keep its own headroom, gave 6, 4 and 2 samples at 60 dB at tt, ss and ff. Tail A at eight units with a quarter-unit diode feed, which matches the vbn ripple of pairs A and B, gave 2 of 20 at ff. A pair B of w=32u l=0.25u raised the count at ss from 6 to 11 and at tt from 8 to 10, but it takes about 22 mV from pair B's drain headroom at ff, where the extractor margin is 4.6 mV, and it left ff at 1 of 20. The same area at l=0.18u kept the headroom and gave no gain. The limiter needs a level control of its own (common-mode feedback on each cell's output or on the bleed sources) and decoupling of vbn and vbp against the driver, so the sizes are left as drawn.

   A level loop was then tried in private copies of the gain cell and run with limiter_ac over the 20 samples at each corner. In each cell a pair sensing inp and inn against a small pair sensing outp and outn (24:1 in W/L) drives a PMOS diode that sets the output sources xmo1 and xmo2 and the bleeds, which holds the output level about 0.1 V above the input level. Pair A grew to w=30u ng=6, pair B to w=64u ng=16, the bleeds and output sources to four times their area, and vcm came from one pair A finger over a 184 kohm rppd fed from vbn. The worst gain over the samples rose from 33.3, 29.6 and 30.9 dB to 57.7, 51.0 and 60.9 dB at tt, ss and ff, the lower corner stayed within 13 kHz wherever the operating point converged, and the nominal rows held (73.4, 78.5 and 68.8 dB). It was not taken in. Three ss samples still fell back to a transient operating point (one reads 114.6 kHz), 3, 2 and 4 samples stay below 64 dB, the strong-carrier shift at ss rose to 41.1 mV against 30 mV, the supply rose by 7 uA, and the drawn limiter would have to be redrawn. The gain misses that remain come from each cell's differential offset. A cell's DC gain for its own mismatch is about 20, which puts its output offset near 40 mV (one sigma), and the worst of 60 draws costs the next pair A 10 to 25 dB. About three times the area of both pairs, or a cell with less DC gain for its own offset, is needed.

   A third attempt, after the sizes and the level loop above, kept pair B as the only cancelling path and added two things to each cell (private branch of the gain cell, signoff sim of limiter_ac, extractor, supply and duty on the schematic). A level control compares each output with the stored mean of the cell's own input through two small pairs (w=0.5u against w=1u, l=0.5u, which lifts the output about 17 mV above the input at ff) and sets the output sources, now two units, through a PMOS diode, while the bleeds drop to three units. A small pair with its gates on the stored input mean (w=1u l=2u, about 0.4 uA) loads the previous cell's outputs at DC and about halves that cell's DC gain for its own offset. The replica's bias lines took a 1 Mohm and 4 pF low-pass and its capacitor grew to 10 pF. Over the 20 samples of limiter_ac the worst gain rose to 64.47, 68.52 and 60.22 dB at tt, ss and ff, with the lower corner within 19.5 kHz, and the nominal rows read 70.30, 74.66 and 65.12 dB, 3.62, 3.19 and 4.16 MHz. It was not taken in, because one ss sample of limiter_ac still fell back to a transient operating point and 12 of the 20 duty samples at ss did (4 before), the upper corner at ff fell 4 %, the supply rose to 94.65 uA at tt, and the loop would need its own loop-gain bench and the limiter redrawn. With the mismatch of chosen devices switched off, pair B's 4 um2 dominates the remaining spread, and pair B cannot grow at ff, where twice its area at l=0.25u costs about 27 mV of gate-source voltage against a few mV of extractor margin. The whole-chain operating point at ss, whose extractor nodes carry only a few nA at -20 C, is the next problem for either addition.

   A fourth attempt is the present cell. It keeps the level control on the output sources and the DC load of the third attempt, with four changes. Every fraction of a bias unit is made of whole units in series (see fractions made by a longer channel). Each level loop compares its outputs, read at the front node of the next cell's extractor, with the cell's own stored input mean, so it also holds the level while the cell limits (see output level under a limited carrier). The DC loads sit in the limiter between the cells, so the first cell carries none, and the third cell's DC load and level loop read its outputs through an extractor of the limiter's own, where a stand-in with its gates on vcm had left that cell's offset at its full DC gain. The stored levels are 10 pF and are precharged at power-up. Over 20 samples a corner of limiter_ac the gain is 69.22 to 72.94, 73.84 to 78.05 and 64.90 to 67.61 dB at tt, ss and ff, the upper corner at least 2.87, 2.51 and 3.28 MHz and the lower corner at most 5.57, 4.48 and 12.13 kHz, and the common-mode gain of every cell lies between -0.37 and 0.43 (signoff run of the models configuration on commit 5b6c203, extracted limiter). One ss sample finds its operating point only by the transient fallback (see whole-chain operating point at ss). Each cell's output offset is 8.3 to 12.5 mV (one sigma) over those samples, and pair A's 3 dB range is 51.0, 42.1 and 59.0 mV at tt, ss and ff (cell_sweep, same run). Reruns of limiter_ac on commit d277d78 gave a largest cell offset of 12.71 mV extracted and 13.16 mV on the schematic, so the range is at least 3.2 times the offset (Offset budget). The cell's DC gain for its input offset is 0.13 to 0.14. The level loop has a phase margin of 115 to 119 degrees and the DC load loop 104 to 108 degrees (loop_gain, same run). The schematic gives 64.18 dB at ff, 70 C and 1.14 V and the extracted limiter 64.13 dB (signoff sim of limiter_ac in the crossings configuration, the same circuit). A later private variant with xmg2 at w=0.6u and a level-sense ratio of 3 read 64.30 dB there on the schematic but left pair B 8.5 mV of margin under the strong carrier at ff, and was not drawn.

Carrier on the shared bias lines
   In the ac analysis of limiter_ac on the extracted limiter, vcm moved by about 320 V, vbp by 185 V and vbn by 42 V for each volt of differential input, and the gain was 52 dB at tt against 71 dB on the schematic (private deck with the extracted netlist, tt). The schematic shows the same swings, 2,900 V on vcm, but its symmetry keeps them out of the differential path, while the layout's unequal couplings and the mismatch samples turn them into differential signal. The driver's slicer and inverters hang their gates on vbn and vbp, so the driver now takes both lines through a 1 Mohm rhigh and 4 pF low-pass of its own (about 40 kHz). With that filter, and with the 20 mV source that limiter_ac had put in series with one driver input removed (an ideal source between blocks, which the driver's own extractor cancelled anyway), the extracted limiter reads 67.4, 72.0 and 60.8 dB at tt, ss and ff in limiter_drawn (sign-off run of the drawn limiter). Its upper corner on the extracted netlist is 2.64, 2.38 and 3.21 MHz at tt, ss and ff (limiter_ac in a private run with the layout key), against 3.65, 3.21 and 4.36 MHz on the schematic, because the drawn wiring adds about 3.3 pF in all. The layout must be drawn tighter before the limiter meets its upper corner extracted. The spread under mismatch is still far outside the limit (see above), because the level control of each cell is missing.

   Over the mismatch samples the single section was not enough. With the driver's stage coupled, every limiter_ac sample converged, and four read a lower corner above 20 kHz (30.6 and 63.3 kHz at tt, 29.6 kHz at ss, 91.0 kHz at ff) with an upper corner near 0.6 MHz, the shape of a loop around the limiter. A second 1 Mohm and 4 pF section in each line brought those four to 4.2 to 10.6 kHz, put the upper corner of every sample between 2.62 and 7.03 MHz, and left every nominal figure of limiter_ac unchanged (signoff sim of limiter_ac with 20 samples at each corner, private runs). Duty over the samples moved to 45.6 to 52.4 % at tt and 43.7 to 51.1 % at ff, but at ss four samples now fall back to a transient operating point where one did before. A single 4 Mohm section in place of the two also left four ss samples falling back, other ones, so the ss operating point with mismatch hangs on small details of the deck and is listed. Power-up at ss now settles in 229.8 us (210.0 us with one section). The drawn limiter gained too: limiter_drawn reads 71.0, 76.0 and 64.1 dB at tt, ss and ff against 67.6, 72.3 and 61.1 dB with one section (CI runs of the two commits), so most of what had been taken for the wiring's loss at ff was this loop through the layout's unequal couplings. The loop had also widened the extracted limiter's band. limiter_ac with the layout key (private runs) reads an upper corner of 1.50, 1.31 and 1.91 MHz at tt, ss and ff with two sections, against 2.54, 2.29 and 3.09 MHz with one, and cell 1's pole at tt falls from 5.0 to 2.7 MHz, so the extracted limiter misses lim_fhigh at every corner. The schematic's upper corner is the same with one or two sections (3.62, 3.17 and 4.32 MHz). The drawn wiring's capacitance on the cell outputs must come down before the layout key goes into the models configuration.

Lower corner in three mismatch samples
   On the extracted limiter three limiter_ac samples read a lower corner of 110.7 kHz (tt sample 1), 80.5 kHz and 46.4 kHz (ss samples 1 and 4) while their gain held at 68.9 to 74.9 dB. Each cell's own lower corner in those samples is 2.0 to 3.6 kHz. The limiter's response has a dip instead: in tt sample 1 cell 1 gives 17.1 dB at 50 kHz against 23.5 dB at 455 kHz, and the first -3 dB crossing from below lands at 110 kHz. At 50 kHz vbp carries 6.7 V and vcm 37.6 V for each volt of differential input (private copies of the samples' decks with more probes, signoff's netlists). The three samples have a large offset in cell 3 (-73, -90 and +40 mV), which unbalances the driver's input cell. The driver then puts signal on vbp through its two 40 kHz filter sections, which still pass about a third of it at 50 kHz. vbp sets the vcm replica, vcm is cell 1's input level, and cell 1's mismatch turns that common-mode signal into a differential one that partly cancels the signal path. Feeding the driver's vbp from an ideal copy of the line brought tt sample 1 to 5.3 kHz, and an ideal copy for the limiter's vbp changed nothing (109.5 kHz), so the driver is the source. A 1 uF on vcm or on vbp had the same effect as the copy for the driver.

   Each filter section in the driver's vbn and vbp lines now has 4 Mohm of rhigh in place of 1 Mohm, near 10 kHz with its 4 pF. limiter_ac over the 20 samples at tt, ss and ff then reads a lower corner of 2.94 to 11.81 kHz in all 60 samples, and its nominal figures move by less than 0.1 dB and 0.01 MHz (signoff sim of limiter_ac with 20 samples on the extracted limiter, before the commit of the change). The gain spread over mismatch is not changed by it (see gain under mismatch).

Mirror ratio of wide single-finger devices
   A tail drawn as w=16u with one finger carried 12.5 uA where eight 2 um units gave 8 uA (narrow-width effect in the unit). Every mirror device now uses finger widths equal to its bias unit.

Extractor level pumping under a limited carrier
   The balanced element of two back-to-back PMOS with a follower-driven gate was driven with 0.28 V per-side square-ish edges into 4 pF (private deck elem1.sp). The stored level rose 71 mV in 60 us and about 200 mV in 0.5 ms, ending near the top of the swing. The follower's body effect raises the gate-to-common-node voltage when the common node is high, so the pair conducts more on the high half cycle, and because the element's current saturates any such imbalance moves the level until it is nearly at the top of the swing. Four stacked sections (+127 mV), capacitive coupling of the common node (+147 to +182 mV) and removing the common node's wire load (+200 mV) were not enough. A 1 Mohm rhigh and 2 pF cap_cmim low-pass in front of the pair leaves about 50 mV of carrier at the element, which keeps the pair near its linear range. The same test then gave +2.9 mV, and the whole limiter and driver at 100 mV peak held every stored level within 5 mV of its input mean over 1.5 ms (private run ex_long_strong.sp). rhigh is used because a 1 Mohm rppd loaded the cell outputs enough to drop fhigh to 3.15 MHz. The low-pass is now 2 Mohm and 1 pF (see the end capacitance above).

Pseudo-resistor bias replica
   A replica PMOS drawn as one 96 um finger gave 1.1 Mohm instead of the intended 8 Mohm, because finger width sets the subthreshold current density. The replica is now 192 fingers of the element's own 0.5 um device.

Driver and detector
-------------------

Duty cycle offset from the first inverter
   A plain inverter after the single-ended stage trips about 0.15 V below the stage's balanced level (0.755 V) and skewed the edges by 26 ns, 52 % duty at small signal. A slicer made of a copy of the mirror PMOS against one NMOS unit trips at the mirror level. Duty is now 49.2 to 49.4 % at tt, ss and ff with the detector as load.

Offset of the driver's input cell
   The driver's stage takes the input cell's outputs through 2 pF and slices at their mean, so the input cell's own offset reaches the duty cycle only through the uneven clipping that it causes, and its cancelling pair B mainly narrows the spread. With pair B's drains wired straight (the planted fault uncrossed_cancel_pair), duty over 20 samples a corner spreads to 47.31 to 53.65 % at tt and 46.12 to 56.17 % at ff, with two ff samples above 55 %, and one ss sample falls back to a transient operating point (signoff sim of duty on a patched copy of commit 4e3723c). The same samples read 49.95 to 51.30 % at tt and 50.14 to 52.21 % at ff on the clean circuit. signoff does not count the fault as caught, because the sample without a figure makes spec:duty an error rather than a failure (signoff run on commit a7282a7, outside CI). The input cell therefore keeps its crossed pair B and was not given the gain cells' level control and DC load, because the duty row is met with more than 2.7 points of room at every corner.

Slow fall of the detector gates
   An NMOS pull-down with its source at vsw has only 0.45 V of gate drive and a large body effect, so gp took 300 ns to fall and the detector current averaged 7 to 9 uA while both top devices were off. A PMOS pull-down whose gate swings to vss now brings gp to vsw in a few ns.

Detector current over corners
   The replica sinks of L 1 um change their current by about 10 % for 0.1 V of drain voltage, and vsw follows vdd, so the detector current ran from 8 uA at ss to 12 uA at ff. Both replica sinks are cascoded, with the cascode gate set by two stacked diodes fed from vbp. Static top-device current is now 10.37, 10.17 and 10.52 uA at tt, ss and ff.

Split of pdp and pdn
   With 0.6 pF on vsw every falling gate edge dumps the top device's gate charge into vsw, and pdp and pdn split by 22 mV at tt. 10 pF from vsw to vdd inside the driver reduces the split to 4.9 mV.

Detector output window
   The 60 kohm loads were lengthened to 62 kohm so that pdp at +10 kHz and ss (0.488 V) and at -10 kHz and ff sit evenly inside 0.15 to 0.50 V. At ff, -10 kHz still gives 0.1487 V, 1.3 mV below the window, because a fixed 10 uA into rppd moves with the resistor corner.

Filter and buffer
-----------------

Following error of the five-transistor OTA
   The buffer loaded by the rated 1 Mohm and 10 pF has a loop gain of about gm times 1 Mohm, near 20 at a 2 uA tail. Its output sits 1.7 to 25 mV below its input over 0.15 to 0.50 V at tt (private deck follow at tt, ss, ff, with the bias block). An 8 uA tail still left 11 to 13 mV at 0.5 V. A two-stage Miller amplifier at the same 3 uA met the 5 mV limit (0.6 mV or less at every corner), but it is not the five-transistor OTA that the specification names, so the five-transistor OTA is kept and the following error stands on the pending list.

Filter corner at the passive extremes
   The low-pass is sized with the detector's 62 kohm load in series. At the three corners the corner frequency is 7.96, 6.63 and 9.73 kHz against 6.6 to 9.8 kHz. At the crossings it falls outside by 0.2 to 1 % (6.53 kHz with ss transistors at 70 C, 6.58 kHz at tt with wcs passives, 9.82 kHz at tt with bcs passives), because rppd and cap_cmim each move 10 % at the kit's passive corners and rppd drifts 1.5 % from -20 to 70 C. Only a trim would remove this.

Integration
-----------

DC gain left by the feedforward cancellation
   At DC each gain cell's gain is the difference of the two pairs' transconductances times its output resistance. With pair A at gm 116 uS and pair B (w=40u l=8u) at 87 uS, the pairs ran at different inversion levels and a cell kept a DC gain of about 4. 20 mV of static offset at the pins gave 110 mV at the limiter output (whole chain with a linear stand-in for the pseudo-resistor, diagnostic deck op_lin.sp). Pair B is now w=34u l=2u ng=4, whose gm per W/L at l=2u is about 2 % above pair A's, so its width is trimmed to match. The DC gain of a cell is -0.05 at tt and +0.06 at ff, and of the driver's input cell -0.14 and -0.10 (private DC sweeps, dcx_tt.sp and dcx_ff.sp). The loads were lengthened to 171 kohm and the bleed sources raised to six units to keep the gain and the tail headroom. The cascoded cell has its own pair B sizing (see Gain cell).

Whole-chain operating point
   The operating point of the whole chain failed dynamic gmin, true gmin and source stepping at tt and fell back to ngspice's transient operating point, which leaves every extractor node near 0 V. Beyond about 0.1 V the balanced pair saturates at a few nA, so the extractor node has almost no DC conductance (a diagnostic 100 Mohm in parallel converged). Four clamp PMOS in each element now hold its nodes within one threshold of each other and stay off at the 50 mV left after the low-pass. The 192-finger vpr replica was a second stiff node and is now 8 fingers at 1/24 of a unit. The driver's slicer and inverters sit at their trip point when the input is balanced, so the slicer has 0.1 uA of hysteresis (about 3 mV at sgl). A full-strength hysteresis converged at ss but latched the slicer. With these and the equalised pairs, tt and ff converge. At ss the limiter with the driver still failed while the cells had the cross pair. With the cascoded cell the limiter alone converges at every corner, and with the driver as load Newton still stalls at ss on the slicer at its trip point. The limiter_ac and noise benches therefore put 20 mV in series with one driver input (it carries no signal and the driver's extractor removes it) and start the extractor nodes at 0.7 V, near the output level at every corner. A start from vdd - 0.56 V fell back to a transient operating point in 2 of 20 ss mismatch samples, and the start from 0.7 V still falls back in 1 of 20 (sample 14). Setting the slicer's nodes to the state that the 20 mV selects made it worse (3 of 20), so the convergence at ss with mismatch stays open. ngspice's optran with a 3 ms transient produced NaN and is not used.

Nodesets on nodes that the netlist lacks
   ngspice ignores a .nodeset on a node that the netlist lacks when its value is a number, so the benches name the extractor nodes in both the schematic form (xlim.x1.extp) and the flat extracted form (xlim.x1_extp). A value written as an expression ({vdd-0.62}) on such a node stopped every bench with a nodeset syntax error instead (signoff sim of limiter_ac, extractor, duty and noise with the present limiter, tt, ss and ff), so the level-loop nodes start at a plain 0.45 V, near their level at every corner.

Fractions made by a longer channel
   The first level-controlled cell made its quarter and half currents from the bias unit (2u/1u on vbn) with a longer channel. In this kit a longer channel has a lower threshold, so a 2u/2u device carries 0.79, 0.88 and 0.75 of a unit at tt, ss and ff and a 2u/4u device far more than a quarter. The bleeds then carried about 6.5 uA against pair B's 4 uA, the cascodes were left 1 to 3.5 uA, and the first cell's outputs sat at 1.04, 1.08 and 1.00 V (signoff sim of limiter_ac on the schematic). Fractions are now whole units in series: two give 0.42 to 0.43 and three 0.26 to 0.28 of a unit at tt, ss and ff, and two of the element's 0.5u/4u sinks in series give 0.43 to 0.44 of one where a 0.5u/9.6u sink gave 0.52 to 0.71 (private deck frac.sh on the bias block's lines). The bleeds are nine fingers of their own diode, which two units in series feed, and the output sources three fingers of the level diode.

Output level under a limited carrier
   When a limited carrier steers pair A fully, its tail node rises by up to 75 mV, the tail's drain conductance adds about 0.5 uA, and a cell's output mean falls by 33 mV at 0.1 V of input and 69 mV at 0.3 V at ss (private deck with one cell, its pair B gates and level sense held). While the level loop read the next cell's stored means, which follow at the extractor's pace, the strong-carrier shift at ss read 46.0 mV (extractor bench). Each level loop now reads the front node of the next cell's extractor (2 Mohm and 1 pF, 80 kHz), where about 50 mV of the limited carrier is left, so it also holds the level while the cell limits, and the shift reads 13.9, 24.9 and 3.8 mV at tt, ss and ff.

Power-up with 10 pF stored levels
   The extractor elements run at 0.43 of the driver element's current into 10 pF, so from 0 V the stored levels would take milliseconds to charge, and the review of the sizing put the settling at 0.9, 1.7 and 0.3 ms at tt, ss and ff. A PMOS switch from each cell input to its stored level now conducts while start, a 10 pF node charged from vbp by about 50 nA, stays below about 0.3 V, some 60 us after the supply ramp. powerup reads 31.6, 45.0 and 29.3 us at tt, ss and ff (signoff sim of powerup on the schematic limiter).

Mirror error from drain-induced barrier lowering
   One vbp unit delivered 1.38 uA and the tails 12 to 18 % more than their ratio, because the reference diode sat at 0.27 V while the mirrored drains sat at 0.41 to 0.74 V, and these NMOS change their current by about 10 % per 0.1 V even at l=4u. The reference now sits under a wide diode that puts its drain near the tail level, and the vbp leg has a cascode gated from the reference. A unit sink at 0.41 V now carries 1.04 uA.

Output level after the mirrors were corrected
   With accurate mirrors and four bleed units the loads carried more current, vcm fell to about 0.42 V at ss and the tails were crushed. Six bleed units in the cell and 2.5 in the driver restore a drop of about 0.45 V.

Reference loop with two stable states
   A cascode gated from vcm gave the reference loop a second state at ss (vbn 0.52 V, vcm 0.29 V in a transient operating point). The cascode is gated from the diode on iref instead.

Open reference mirrors
   The reference loop was taken out. The reference is now a plain diode on the iref pin with fingers 10 % wider than a unit, so a unit sink carries 1.04, 0.97 and 1.10 uA into 0.45 V at tt, ss and ff, and 1.25, 1.18 and 1.31 uA into 0.75 V (private deck of the bias block). That error is shared by the tails, the bleeds and the vcm replica and is sized against. The vbp leg has an open cascode whose gate comes from a diode stack of its own, fed from vbn through its own PMOS mirror, because a stack under the pin source stopped long transients with a time step too small at iref and a feed from vbp would close a loop through the cascode. A first cascode that held the vbp sink at 0.49 V made the PMOS units 4 % strong, raised vcm by 15 mV and made the whole-chain operating point fall back at tt; a narrower cascode put vcm back within 8 mV.

Pseudo-resistor replica at the element's body bias
   The old replica's follower had its source at 0.13 to 0.30 V while the element's sits at 0.37 to 0.55 V, which made the element's VSG 11 to 62 mV too high across corners. Twenty follower devices driven from vcm now hold the replica's gate node at the element's level, iref still sets the replica's VSG through xmps, and the follower current is mirrored into the vpr diode. The element, rhigh included, reads 8.4, 9.9, 6.3, 7.2 and 9.8 Mohm at tt, ss, ff, sf and fs (old replica 5.7, 7.9, 3.8, 5.0 and 6.4 Mohm). limiter_ac at sf and fs (private decks at 1.2 V and 27 C, the previous gain cell) gave flow_khz of 5.4 and 4.0 kHz.

Detector current after the loop came out
   The detector's replica sinks carried about 0.9 uA, because their 2 um fingers sit against the reference's 2.2 um. The vsw replica device xm4 was narrowed from 1.8 to 1.6 um, which puts the top-device current at 9.9, 9.7 and 10.0 uA at tt, ss and ff (static, gate held at vsw).

Slicer edge currents
   The slicer's pull-up was a free copy of the mirror device and drove its rising edge with 40 to 50 times the unit current that the sink gives the falling edge. xsl now caps the pull-up at 2.2 units, and the edge currents are 1.13 and 1.15 uA at tt, 1.10 and 1.06 uA at ss and 1.14 and 1.25 uA at ff. A symmetric hysteresis was tried and made one mismatch sample fall back. The one-sided hysteresis was later removed as well (see whole-chain operating point at ss).

Reference pin capacitance in the benches
   With the loop gone, the extractor transient at tt still stopped with a time step too small at iref, a node fed by an ideal source and held only by gate capacitance, and the power-up run stopped the same way at 74 us. Every bench now loads the iref pin with 2 pF, which stands for the pad and the reference source's own capacitance, and the power-up run at tt then settled at 49.6 us. Looser tolerances (reltol 3e-4 and 1e-3) still stop at iref, so the sign-off options stay at reltol 1e-4.

Whole-chain operating point at ss
   At ss the operating point of the whole chain failed every Newton homotopy and fell back to a transient one, with every extractor node 0.4 to 0.6 V below its level, pair B off and every cell output near vdd, and the duty run at ss then gave no figure. A gmin continuation of the duty deck (a conductance from every node to ground stepped from 1e-3 to 1e-12 S by 0.02 decade, private deck) shows the cause. The extractor elements carry only a few nA at -20 C, so the extractor nodes reach their levels only once gmin is below about 5 nS. There the limiter's outputs fall from vdd to their level within 0.3 decade, with up to 0.23 V between limp and limn, the driver's extractor nodes lag behind, and the slicer, the gate drive and the detector toggle over and back within a few steps. Every homotopy has to cross that step, and whether it does hangs on details: a PMOS and a resistor on a supply of their own, connected to nothing else, made the limiter-with-driver deck fail where it converged without them. The slicer's hysteresis adds a fold to the step, and a detector whose top gates follow gp and gn fails where the same detector with fixed gates converges. Nodesets cannot help, because dynamic gmin stepping discards them, and a linear 4 Mohm rhigh in place of the driver's extractor elements left 6 of 24 cases failing.

   The driver's single-ended stage now takes outp and outn through 2 pF each, its gates sit at the centre of outp and outn through 2 Mohm rhigh, and 4 Mohm from each output sets the centre. At DC the stage is balanced whatever the limiter and the extractor nodes hold, so the slicer and everything behind it stay in the balanced state (slice at 0.09 to 0.15 V, lop high) through the whole homotopy. The hysteresis was there only for the balanced DC input and is removed, since with the coupling it still turned 2 of 24 cases into fallbacks. Over op runs at tt, ss and ff with 0 to +-60 mV at the source, with and without an unrelated block in the deck, all 78 converge by dynamic gmin stepping, where 7 of 8 such ss cases fell back before, and the operating points of every chain bench converge at the three corners (private decks). Duty reads 49.7, 50.0 and 49.5 % at tt, ss and ff, limiter_ac at ss gives 76.0 dB, 3.18 MHz and 4.04 kHz, and the drawn limiter keeps 61.0 dB at ff.

   The stage now slices at the mean of outp - outn instead of at zero, and the input cell clips unevenly once the limiter output carries an offset (the mean sat 0.18 V off the crossing in tt sample 18). Over the 20 mismatch samples every sample at every corner now gives a figure, but duty spreads to 42.8 to 55.1 % at tt (5 outside), 41.7 to 55.6 % at ss (8 outside) and 44.6 to 52.4 % at ff (1 outside), against 47.0 to 53.9 % at tt before. Coupling in front of pair A instead, with pair A's DC level and pair B's gates on one stored mean of limp and limn, kept the old threshold (45.4 to 52.0 % at tt) but failed in 5 or 6 of the 20 ss samples, whether the gates were biased through pseudo-resistors or 4 Mohm rhigh, and a 1 Mohm rhigh loaded limp enough to drop the drawn limiter to 59.8 dB at ff.

   A differential clamp across outp and outn, two diode-connected NMOS of the gain cells' clamp size, now makes the input cell clip evenly. Over the same 20 samples duty reads 43.6 to 54.9 % at tt (1 outside), 43.1 to 59.9 % at ss (3 outside, and sample 8 falls back to a transient operating point and gives no figure) and 44.8 to 57.4 % at ff (2 outside) (signoff sim of duty with 20 samples at each corner, private runs). Samples 15 and 16 miss at every corner, and they are the samples in which the limiter's gain collapses (see gain under mismatch).

   With the level-controlled cell the gain no longer collapses in any sample, and duty reads 47.76 to 50.49 % in every sample at tt and ff and in 15 of 20 at ss. The other five ss samples (10, 11, 13, 15 and 16) fall back to a transient operating point and give no figure, and one limiter_ac sample at ss does the same (signoff run of the models configuration on commit 5b6c203, extracted limiter). The level nodes sit at 0.44 to 0.46 V at ss, and a start at 0.6 V had made 6 of 20 duty samples fall back on the schematic, so the chain's benches start them at 0.45 V, the extractor front nodes at 0.7 V and the start node at 1.1 V. A private copy of ss sample 10 with the operating point alone still fails Newton, both gmin steppings and source stepping from those starting values, and more Newton iterations (itl1=1000) did not help. The cause is not traced.

   The cause lay in the driver's slicer. At DC the single-ended stage is balanced, so where its output rests against the slicer's trip level follows the stage's own mismatch. In ss samples 13 and 15 slice rested high (1.04 V, with sgl 0.11 V below mir), the opposite of the state that the benches start from, and every homotopy had to carry the slicer, the inverters and the detector's top gates through a change of state with a gain of several thousand. The same samples converged without the detector, and a 20 mV source in series with one of the stage's gate bias resistors made samples 10, 13 and 15 converge (private op-only copies of the sign-off decks of ss samples 10, 11, 13, 15 and 16). xmd1 is now three times as wide as xmd2, which gives the stage 49.2, 41.2 and 56.7 mV of built-in offset at tt, ss and ff (the design review's DC sweep), so the slicer rests low at DC in every sample. With twice the width, samples 11 and 16 still fell back (signoff sim of duty at ss). With three times, every one of the 60 duty samples finds its operating point directly and reads 49.95 to 51.30 % at tt, 50.06 to 50.97 % at ss and 50.14 to 52.21 % at ff (signoff run of the models configuration on commit a7282a7, outside CI). The offset moves the duty cycle up by about one point, because the stage slices its AC-coupled input off the mean, and more at weaker carriers (design review, D1 and D2).

   One limiter_ac sample at ss (sample 12) still falls back. Its deck converged by Newton once the start node was held at vdd by an ideal source, or with xst two, four or twenty times stronger (private op-only copies). xst charges the start node with about 50 nA, so gmin stepping holds start low, and with it the precharge switches closed, until gmin is below about 100 nS, and the switches then open while the extractor nodes are still held by gmin. With xst at w=0.5u l=3u (about 100 nA) every one of the 60 limiter_ac samples converged directly (signoff sim of limiter_ac with 20 samples at tt, ss and ff on the redrawn limiter), and power-up at ss settled at 267.1 us. But in the whole sign-off run of that circuit (commit 5961c15, outside CI, stopped after the duty, discriminator, fsk2 and limiter_ac benches) duty ss sample 18, which had converged before, fell back, and its deck converged again with xst at l=6u or with the ideal source. The outcome of each sample hangs on the start node's strength in no regular way, so xst stays at l=6u. A start node that gmin cannot pull towards the precharge state would end this: a node coupled to vdd by its capacitor and discharged by a small sink, which rests at vss at DC, with an inverter driving the switch gates. That changes the drawn limiter and was not built.

Power-up at ss
   From a 10 us supply ramp the chain settled at 49.6 us at tt and 12.3 us at ff, but lop did not toggle within 200 us at ss. At -20 C the element's clamps, diode-connected PMOS of w=1u, stay off until their nodes are about one threshold apart, and the extractor capacitors then charge only at the element's saturation current of a few nA. The clamps are now w=10u, which conducts more below the threshold, and lop toggles from 155 us and reaches 51 % by 184 us at ss (private run, 200 us). With the extracted limiter the duty cycle at ss first rises to 82 % when lop starts to toggle near 210 us, stays near 65 % while the extractors charge, and passes 50 % only at about 290 us, so the 300 us record ended before 20 periods had settled (signoff sim of powerup at ss). The record now runs 1,050 us, the 1,000 us of powerup_settle and 20 periods more, so that any settling time within the limit can be read. The extracted limiter settles at 476.0 us at ss (signoff sim, 429 s of CPU). At tt the extracted limiter also settles later than the schematic one. Its duty cycle reaches 50 % at 50 us, as on the schematic, but then drifts down to 37 % near 170 us and returns within 45 to 55 % at 223 us, while the schematic limiter stays within the band from 43 us to the end of the same 1,050 us record (CI run of commit 7fefe39, and signoff sim --schematic of powerup at tt). The drift comes from the drawn limiter's wiring, probably its unequal couplings into the extractor nodes while the stored levels charge, and its cause was not traced further. powerup_settle is met at every corner (223.3, 476.0 and 69.4 us at tt, ss and ff).

Power-up with a static input offset
   The precharge switches are PMOS gated by start, which rises slowly, so towards the end of the precharge window they conduct near threshold. With a static differential offset at the pins, cell 1's two stored levels then charge at unequal rates and are left apart when the switches open. The later cells store an uncancelled offset, and the stored levels settle one cell after another at the pseudo-resistors' small current. With the 20 mV static offset of the duty bench, powerup_settle fails at tt after a 10 us ramp and after a 50 us dip of the supply to 0 V. With a 1 ms ramp the start node follows vdd and the switches never conduct, and after a dip the start node keeps part of its charge, so lop is not settled 600 us after the end of a 1 ms ramp, nor 1,000 us after a dip (review runs at tt on commit dad2df8, outside CI). In every case the strip reaches its operating point and meets duty from there, and no requirement sets a start-up time, so no fix was built and powerup_settle is stated with no static input offset.

Time step failure at node iref
   The discriminator, deviation and extractor transients at ss stop between 18 and 67 us with a time step too small at node iref, and an earlier fsk2 run at tt stopped the same way at 2.86 ms. iref is the node of the reference loop that holds the reference drain near the tail level. The extractor run at ss, which fails at 17.6 us, was repeated outside CI (private decks v0 to v5). A 10 pF loop capacitor, 10 pF on vbn and a stronger follower all failed, at 17.6, 41.8 and 6.6 us. A plain diode reference in place of the loop ran to the end, which places the fault in the loop, but it brings back the 12 to 18 % mirror error that the bleed sources are now sized against. A step of iref by 10 % in a bias-and-limiter deck settled without overshoot at tt and ss, so the loop is not oscillating at small signal. An rshunt of 1e12 ohm from every node (a simulator setting) let one 90 us ss run finish but did not cure the CI runs. The cause is open, and the loop's stability and start-up are listed.

   In the second circuit the loop is gone and the failures remain, at other times. The sign-off run stopped the discriminator at tt at 68 us and at ff at 232 us and the extractor at tt at 114 us, every time at iref. The 290 ohm rppd from the pin to vbn carries no current there, so the kit's resistor model sits at 0 V. With an ideal 290 ohm in its place the extractor at tt ran to its end, and so it did with the diode moved to the vbn side, where the pin current flows through the rppd, and two tt discriminator carriers also ran through (private runs). The same extractor run without its 20 mV driver source still stopped at iref at 2.3 us, so the resistor is not the whole cause, and the change was not taken into the circuit before a whole sign-off run could judge it.

   The stops come from the slicer's hysteresis. A stopped run repeats at the same time when its deck is run again, and the solutions saved up to each stop show the slicer in mid-switch, with slice rising and sgla falling. Two reproduced stops were taken apart in private copies of the sign-off decks at tt: the discriminator's +3 kHz carrier at 144.2 us and the deviation's +10 kHz carrier at 142.0 us. Both ran to their end once xsh1 and xsh2 were taken out, and nothing else was changed. Changes at the pin only moved the stops. With the diode on the vbn side of the 290 ohm rppd, the discriminator at tt and ff and the extractor at tt ran through and the deviation at tt stopped. With the pin and vbn joined into one net, the deviation and the extractor ran through and the discriminator at tt stopped. The trapezoidal method ran the tt discriminator through and stopped the tt extractor at 23 us. The pin keeps its 290 ohm rppd and the method stays gear. The hysteresis is gone (see whole-chain operating point at ss), and in the whole sign-off run that followed no transient stopped.

Sign-off run past the CI time limit
   The project's CI of commit 00dd14a ran past its 7,200 s on a slower host, with 6,475 s in the spec check alone. signoff starts each bench's runs in the order in which the rows first name it, so the project's longest runs, three powerup runs of about 2,300 s, started last, and with all eight cores busy every whole-chain record cost about 2 s of CPU per simulated microsecond there. The project's rows now name the long benches first, the discriminator and deviation records end at 200 us, and the model bench runs only the two outer carriers (Bench CPU times, run order and record lengths). KLU, which cut a discriminator carrier's time by 9 % at tt, made the whole chain's operating point fall back to a transient one at ss, so only the powerup deck, which starts from zero without an operating point, uses it.

   The project's CI of commit cb8a27b, which carries those cuts, ran past the limit again on a slow host (5,703 s in its spec check). With every core busy, the sign-off run's CPU time sets its length, and the whole-chain transients took about 3.6 Newton iterations a time point at some 300 time points a carrier period, and spent 80 % of their time in device load (one duty sample at tt, run by hand with three other runs). The duty, discriminator and deviation decks and the model bench's transistor carriers now run ngspice's step control at trtol 70 in place of 7, which takes about half the time points and leaves each Newton solve and the operating point at reltol 1e-4, and the sensitivity search steps by its resolution from a level near the sensitivity, which spares the passing levels of a wide bracket (Bench CPU times, step control and the sensitivity search). The extractor deck stopped at ss with a time step too small at iref, 1.09 us into its record, under trtol 70, so it keeps the default. The powerup deck under trtol 70 read settling times of 91.32, 183.63 and 64.63 us at tt, ss and ff against 86.93, 177.04 and 64.63 us: the looser step moves the charging of the stored levels enough to shift the time at which the duty cycle enters its band by up to 5 %, so it keeps the default too. The clean-clone .ci/run of commit 44c0867 then found two more costs at the corners that the checks at ss had left out: the discriminator's linearity at ff read 2.258 % against 1.393 %, because its five levels moved by up to 1.3 mV in either direction, and one duty run of the patched copy in the fault uncrossed_cancel_pair, ff sample 14, stopped with a time step too small at iref. Every run of the product's own decks in that run ended and met its rows. A step control checked at every corner, such as trtol 20 to 35, or a cheaper record is the fix that is not built yet (Bench CPU times).

Layout
------

The limiter is drawn by layout/fmfsk_limiter.tcl, which places the kit's Magic generators and draws every wire. One gain cell is drawn and placed three times, 4 um apart, and a fourth block beside the last cell holds the extractor of the limiter's outputs (xpr4p, xpr4n with their sinks, capacitors and precharge switches) and the start-up source xst with its capacitor. The dc load pairs that the limiter hangs on the summing nodes of one cell (xd2p to xtd4) are drawn inside that cell, each with its gates on a port that the next block's stored level reaches from below, so the summing nodes never leave their cell. Each transistor group is a row of kit devices over its own metal2 tracks, with a substrate or well tie along the row, and each net leaves its rows on a vertical metal3 spine. Every device is a single finger except the cascodes, which are two-finger devices with the cell output on the shared middle drain, and the output sources, which are three-finger devices. The inputs and the stored levels have their spines left of the rows and every other net right of them, so the buses from one cell's outputs to the next cell's inputs cross only the gap between the cells.

The row of pairs A starts at the left and carries the cascodes and the output clamps at its right end, next to the output spines. The row above holds the precharge pair at its left end and the output source pair xmo1 and xmo2 with their dummies at its right end. The feedback resistors of the extractors stand beside the loads, so that neither the input nor the output spines run past them. The bleed sources xm7 and xm8 are a checkerboard of five and four fingers over two n-well rows, with the bleed diode xbd beside them, and the level diode xld and xmg1 have a short n-well row above them. Pair B shares its row with the dc load pair and its two-unit tail, and the bleed feed xbfa and xbfb stands in the tail row. The level loop has one row, with xso1 and xso2 and xse1 and xse2 as pairs with dummies and the series units of its tails and its sink beside them. The pseudo-resistor elements and their second sinks take the rows at the top. Every 10 pF capacitor is two 57.7 um halves, and the four halves of a cell stand in two lines above the rows in a common centroid (p, n over n, p), with the two 1 pF capacitors on a third line. The limiter measures 600.3 um by 523.3 um (signoff's area figure is 314,231 um2). `make layout` writes build/fmfsk_limiter.gds in about 1 s, and `signoff run signoff/fmfsk_limiter.toml` takes about 60 s on 8 cores.

The device sizes are one table at the top of the script. Finger count, finger width and length of every group and the segment count of every resistor follow from it. Before drawing, the script compares the table with w, l and ng in cells/fmfsk_limiter.sp, cells/fmfsk_gain_cell.sp and cells/fmfsk_pseudo_res.sp and stops with a list of the differences, because LVS does not compare resistor lengths. A resized device therefore takes two edits, its netlist line and its table entry.

Resistors without EXTBlock
   Magic's GDS carries no EXTBlock (111/0) on rppd and rhigh and no nSD (7/0) on rhigh. The DRC deck accepts that, but LVS then finds no resistor at all. layout/resistor_layers.py copies the pSD of each resistor cell onto both layers, as the kit's PCells draw all three over the same box.

Capacitors larger than the generator allows
   The generator's check clips a cap_cmim side to 30 um when the device is made through magic::gencell. The script calls magic::gencell_makecell, which skips the check, and the deck accepts the 57.7 um plates.

Stored-level capacitors above the largest MIM
   The revised cell gives each stored level 10 pF as one cap_cmim of 81.6 um square, 6,659 um2, and the kit's DRC deck refuses every such device (MIM.g, at most 5,625 um2 per MIM). Two plates can't match one in LVS, because netgen adds the areas and the perimeters of parallel capacitors and compares both within 1 %. Each 10 pF in fmfsk_gain_cell and fmfsk_limiter (stored levels and start-up capacitor) is therefore two cap_cmim of 57.7 um square in the schematic too, with the same area and a 41 % longer perimeter.

Two equal capacitors in one line
   The metal4 links of the first capacitor in a line run under the taps of the second one. With two capacitors of one size the links and the taps stood at the same heights, which joined the two front levels of a cell (LVS). The links of the second capacitor in a line now stand at an eighth of its side from its middle instead of a quarter.

Output coupling into the cell's own stored level
   The dc load on the summing nodes of cell k takes its gates from the stored level of cell k + 1, so a capacitance from the outputs of cell k + 1 to its own stored level closes a loop through cell k + 1's gain of about 18 and the dc load. A few fF then move the band by several percent, although the level carries 10 pF, in a direction that depends on which half couples to which. With the precharge pair's tracks to right-hand stored-level spines beside the output tracks, 5.8 fF from each output to the stored level of the other half gave an upper corner of 2.31 MHz at ss, and the same layout with those capacitors taken out of the extracted netlist gave 2.46 MHz (limiter_ac on the models configuration with the layout key, ss, private runs of intermediate scripts). The stored levels now have their spines left of the rows, outside the input spines, so their tracks leave every row to the left and none runs beside an output.

Upper corner of the redrawn limiter
   With the stored levels on the left, the upper corner at ss was 2.47 MHz against 3.04 MHz on the schematic, with each output of cells 1 and 2 carrying about 35 fF of wiring, 4.5 fF of it to the other half. Most of it lay along the output sources, whose three fingers of 6 um length each set the length of the output tracks in their row. Drawn as one three-finger device each, with shared strips, they shorten those tracks and the corner rose to 2.51 MHz. Tracks at 0.9 um in place of 0.7 um took the coupling between the halves to 3.0 fF and gave 2.53 MHz, and 1.1 um gave 2.54 MHz. One four-finger cascode in place of two two-finger ones gave 2.54 MHz as well and lost the cascodes' common centroid, and empty spine places on both sides of the outputs changed nothing, so neither was kept (limiter_ac as above, ss).


Gate contacts on narrow devices
   With the default poly contact over the whole gate length, the gate metal of the 0.3 um and 0.5 um wide devices with long gates came within 0.18 um of the source and drain strips (M1.b). The contact covers half the gate length (polycov 50).

Dummy devices
   A dummy takes its gate contact at the bottom, and one metal1 plate joins gate, source, drain and the tie. The plate must reach up into the source and drain strips, because a plate that stops at the gate contact leaves a 0.16 um notch below them.

Via pads and well ties
   A single via pad on metal2 to metal4 is below the minimum area of 0.144 um2, so the pads in a via stack are 0.39 um square, which stays under the width at which the wide-metal spacing applies. The n-well extends 0.5 um beyond the n-tap row because of NW.e (0.24 um).

Head resistance of segmented loads
   The extracted netlist keeps a segmented rppd as several devices in series, and each adds two heads of 35 ohm um over the width (70 ohm at 0.5 um). The cascode runs with about 27 mV across it at tt, so a few mV less at the cell output cost gain. With the bias nodes held (see below), ten load segments of 40.4 um read 48.07 dB at tt and four of 101 um read 49.07 dB. Load segments are therefore up to 110 um long, and every segment count is rounded up to an even number so that the interleaved loads share one centroid. The 404 um loads are four segments of 101 um, which adds about 0.3 % to the load. The heads of rhigh are negligible beside 2 Mohm, and its segments are up to 60 um long, so that its row fits beside the loads.

Resistor lengths in whole microns
   Tcl divides two integers as integers, so a 404 um load split at 50 um became eight segments, seven of 50 um and one of 54 um, and the 676 um rhigh became segments of 48 um and 52 um. LVS passed, because it adds series resistors and does not compare their bodies. The segment count and length are now computed in floating point.

Drawn gain against the schematic
   In the limiter_drawn ac analysis, vcm moves by about 54 V and vbn and vbp by about 23 and 28 V per volt of source voltage, so any asymmetry of the layout turns this common-mode response into differential gain. The two signal buses below the cells therefore run between the vdd and vss buses, with the bias buses beyond them, and xmg2 stands in the tail row, away from the output tracks. This took the coupling from the positive and negative cell outputs to vbn from 20 and 6 fF to 8 and 6 fF, and from the negative output to vcg from 15 fF to under 1 fF. The bench reads 48.13 dB at tt and 29.64 dB at ff on the drawn limiter against 49.66 and 30.66 dB on the schematic. With vcm, vbn, vbp and vpr held by 1 F (a private deck) the drawn limiter reads 49.08 and 30.12 dB, and the schematic does not change, which puts the loss that belongs to the layout at about 0.6 dB. The rest comes from smaller unequal couplings in the rows, such as 6.8 fF from the positive output to sump against 2.2 fF from the negative output to sumn.

Whole-chain run time with the extracted limiter
   Magic writes every drawn finger as a transistor of its own, so the extracted limiter has 249 transistors (213 fingers and 36 dummies) against 96 in the schematic, and 2,047 equations against 902. With that netlist in the models configuration every whole-chain transient took two to three times the schematic's CPU time, with the same time points, rejections and Newton iterations within 1 % (duty bench at tt, 32.9 s against 15.2 s), and the fsk2 record did not finish within signoff's 30 minutes. Removing the dummies, the floating nets of the resistor segments or the resistors' nonlinearity changed nothing, and no ngspice option moved the ratio without moving the figures (private hand runs).

   scripts/merge_fingers.tcl now folds the fingers in parallel (same drain, gate, source, bulk, model, length and finger width) back into one device each, with every capacitor and net kept, and the models configuration takes that netlist through the limiter's extracted key. The merged netlist has 100 transistors. The fingers are folded into a multiplicity (m) with their mean junction areas, not into ng fingers. A first version wrote ng=4 with the summed areas, and the model then treats the drains as shared strips. It gave the cascode's four single fingers a drain capacitance of 13.0 fF against 16.0 fF for the four fingers as drawn (a private deck at tt, 0.7 V), and raised the extracted upper corner at ss from 2.46 to 2.61 MHz, a figure that the drawing did not have. With m the merged and unmerged netlists give the same upper corner to four digits (2.4618 MHz at ss on the first redraw).

   Note also that the operating-point hints in the chain benches name the limiter's nodes twice, hierarchically (xtop.xlim.x1.extp) and as the flat extracted netlist calls them (xtop.xlim.x1_extp), because ngspice ignores a hint on a node that the netlist lacks. Without the flat names, the duty bench at ss with the extracted limiter lost four of 20 samples to the transient operating point, and with them three (private signoff sim runs).

Wiring capacitance on the cell outputs
   The first drawing gave each cell output 127 fF of wiring capacitance (Magic's extraction, cell 1's negative output), and the extracted limiter's cell poles fell to 2.7 to 4.4 MHz at tt against 7.6 MHz on the schematic. The largest part was 40 fF between the two halves of each output, which counts twice for a differential signal, from metal2 tracks on neighbouring levels that ran the full width of their rows to spines on the far side of the extractor capacitors. With every wiring capacitor removed from the extracted netlist, the upper corner returned to 3.72 MHz at tt, and with only those on the signal nets kept it stayed at 2.40 MHz, so the loss belongs to the signal wiring (private limiter_ac runs with the layout key). The rows now end next to their spines, the two halves of a differential net never take neighbouring track levels, the spines and signal buses are spaced at 1.4 and 1.6 um, the input spines stand left of the rows, and the capacitors moved above the rows. Cell 1's negative output now carries 39 fF, 4.6 fF of it to the positive output, and the upper corner of the extracted limiter is 2.81, 2.46 and 3.39 MHz at tt, ss and ff (limiter_ac with the layout key, private runs on the committed script), against 3.62, 3.17 and 4.32 MHz on the schematic. lim_fhigh at ss therefore still misses by 2 %. Shorter load segments (18 of 22.4 um in place of 4 of 101 um) took 4 fF of wiring off each output but lowered the upper corner to 2.75 and 2.41 MHz at tt and ss, because every segment adds heads and end capacitance, and rhigh segments of 38 um in place of 50 um changed nothing (2.46 MHz at ss). Both were left out.

   A second redraw took the rest. Single fingers give each cell output four drains of its own on the cascode (6.8 um2 and 42.7 um of edge against 3.8 um2 and 21.5 um in the schematic's ng=4 model), about 3.4 fF more at 0.7 V. The cascodes are now two-finger devices with the output on the shared middle drain, which alone raised the upper corner at ss from 2.46 to 2.52 MHz. The rhigh row had stood at the foot of the cell, 50 um tall, and both the input and the output spines ran past it. It now stands beside the loads, the cascodes and clamps moved to the right end of the pair A row and the output sources to the right end of their row, both halves of a differential net get the same track neighbours, and the cells stand 4 um apart in place of 12 um. Cell 1's negative output now carries 27.3 fF (12.2 fF to vss, 2.3 fF to the positive output), the limiter's outputs 18 to 19 fF, and the cell is 86 um shorter. The extracted upper corner is 3.13, 2.74 and 3.76 MHz at tt, ss and ff, and limiter_drawn reads 70.94, 75.99 and 63.96 dB (signoff sim of limiter_ac on the models configuration with the layout key, and signoff run of the drawn limiter, on commit 5f37aa9). An empty track beside each output track took another 1.7 fF off but lowered the drawn gain at ff to 63.93 dB, and equal spine lengths for the two halves of each net gave 63.92 dB, because the unequal couplings that they bring matter more than the capacitance. Neither was kept.

Model
-----

Sensitivity set by the limiter's wideband noise
   The specification asks for 15 uV rms at 1e-3 bit errors. The limiter's input noise (31.7 nV/rtHz at tt from the noise bench) spreads over its whole bandwidth, about 56 uV rms up to the 3.1 MHz upper corner, so at 15 uV the signal is some 11 dB below the noise at the limiter's input and the noise takes over its zero crossings. At 15 uV the passband model's mean bit levels stood 29 mV apart against 151 mV without noise (hand run at tt with the sensitivity bench's 32-bit calibration pattern), and the sensitivity bench gives 30.0, 22.1 and 36.7 uV rms at tt, ss and ff (Sensitivity). Only less noise outside the IF band would move it, by a band-pass between the cells or a lower limiter bandwidth, and neither is in the architecture, so the figure stands on the pending list.
