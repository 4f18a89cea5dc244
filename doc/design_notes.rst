Design notes
============

Each entry is a failure met while designing a block, with its cause and the fix that was kept. Figures come from schematic simulations (ngspice 45, the kit's PSP and r3_cmc models) at the corner named. Runs made outside CI name their deck.

Gain cell
---------

Low cell gain from NMOS output conductance
   The plan assumed a drain resistance of 2 Mohm or more at each output. The kit's NMOS in weak inversion shows a drain conductance of about I/1 V that hardly falls with length (pair A at L 1 um gave 5.5 uS, pair B at L 8 um gave 2.2 uS at 4.5 uA, tt). Against the 7.3 uS load the cell gave 17.4 dB, about 52 dB for three cells. A cross-coupled NMOS pair (xm9, xm10) now takes back part of it at each output. On a 0.5 uA tail it took back about 6.9 uS and brought the cell to 21.3 dB at tt and 19.5 dB at ff. After the pairs were equalised (see Integration) its tail was raised to 0.75 uA, and the cell gives 22.6 to 23.0 dB at tt. The net output conductance stayed positive at every corner run.

Mirror ratio of wide single-finger devices
   A tail drawn as w=16u with one finger carried 12.5 uA where eight 2 um units gave 8 uA (narrow-width effect in the unit). Every mirror device now uses finger widths equal to its bias unit.

Extractor level pumping under a limited carrier
   The balanced element of two back-to-back PMOS with a follower-driven gate was driven with 0.28 V per-side square-ish edges into 4 pF (private deck elem1.sp). The stored level rose 71 mV in 60 us and about 200 mV in 0.5 ms, ending near the top of the swing. The follower's body effect raises the gate-to-common-node voltage when the common node is high, so the pair conducts more on the high half cycle, and because the element's current saturates any such imbalance moves the level until it is nearly at the top of the swing. Four stacked sections (+127 mV), capacitive coupling of the common node (+147 to +182 mV) and removing the common node's wire load (+200 mV) were not enough. A 1 Mohm rhigh and 2 pF cap_cmim low-pass in front of the pair leaves about 50 mV of carrier at the element, which keeps the pair near its linear range. The same test then gave +2.9 mV, and the whole limiter and driver at 100 mV peak held every stored level within 5 mV of its input mean over 1.5 ms (private run ex_long_strong.sp). rhigh is used because a 1 Mohm rppd loaded the cell outputs enough to drop fhigh to 3.15 MHz.

Pseudo-resistor bias replica
   A replica PMOS drawn as one 96 um finger gave 1.1 Mohm instead of the intended 8 Mohm, because finger width sets the subthreshold current density. The replica is now 192 fingers of the element's own 0.5 um device.

Driver and detector
-------------------

Duty cycle offset from the first inverter
   A plain inverter after the single-ended stage trips about 0.15 V below the stage's balanced level (0.755 V) and skewed the edges by 26 ns, 52 % duty at small signal. A slicer made of a copy of the mirror PMOS against one NMOS unit trips at the mirror level. Duty is now 49.2 to 49.4 % at tt, ss and ff with the detector as load.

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
   At DC each gain cell's gain is the difference of the two pairs' transconductances times its output resistance. With pair A at gm 116 uS and pair B (w=40u l=8u) at 87 uS, the pairs ran at different inversion levels and a cell kept a DC gain of about 4. 20 mV of static offset at the pins gave 110 mV at the limiter output (whole chain with a linear stand-in for the pseudo-resistor, diagnostic deck op_lin.sp). Pair B is now w=34u l=2u ng=4, whose gm per W/L at l=2u is about 2 % above pair A's, so its width is trimmed to match. The DC gain of a cell is -0.05 at tt and +0.06 at ff, and of the driver's input cell -0.14 and -0.10 (private DC sweeps, dcx_tt.sp and dcx_ff.sp). The loads were lengthened to 171 kohm and the bleed sources raised to six units to keep the gain and the tail headroom.

Whole-chain operating point
   The operating point of the whole chain failed dynamic gmin, true gmin and source stepping at tt and fell back to ngspice's transient operating point, which leaves every extractor node near 0 V. Beyond about 0.1 V the balanced pair saturates at a few nA, so the extractor node has almost no DC conductance (a diagnostic 100 Mohm in parallel converged). Four clamp PMOS in each element now hold its nodes within one threshold of each other and stay off at the 50 mV left after the low-pass. The 192-finger vpr replica was a second stiff node and is now 8 fingers at 1/24 of a unit. The driver's slicer and inverters sit at their trip point when the input is balanced, so the slicer has 0.1 uA of hysteresis (about 3 mV at sgl). A full-strength hysteresis converged at ss but latched the slicer. With these and the equalised pairs, tt and ff converge. At ss the limiter with the driver still fails: with the cross pair switched off it converges at once, so at -20 C the cross pair nearly cancels the output conductance at DC and the DC gain to the slicer is too high for Newton. This is open and listed. ngspice's optran with a 3 ms transient produced NaN and is not used.

Mirror error from drain-induced barrier lowering
   One vbp unit delivered 1.38 uA and the tails 12 to 18 % more than their ratio, because the reference diode sat at 0.27 V while the mirrored drains sat at 0.41 to 0.74 V, and these NMOS change their current by about 10 % per 0.1 V even at l=4u. The reference now sits under a wide diode that puts its drain near the tail level, and the vbp leg has a cascode gated from the reference. A unit sink at 0.41 V now carries 1.04 uA.

Output level after the mirrors were corrected
   With accurate mirrors and four bleed units the loads carried more current, vcm fell to about 0.42 V at ss and the tails were crushed. Six bleed units in the cell and 2.5 in the driver restore a drop of about 0.45 V.

Reference loop with two stable states
   A cascode gated from vcm gave the reference loop a second state at ss (vbn 0.52 V, vcm 0.29 V in a transient operating point). The cascode is gated from the diode on iref instead.

Time step failure at node iref
   The discriminator, deviation and extractor transients at ss stop between 18 and 67 us with a time step too small at node iref, and an earlier fsk2 run at tt stopped the same way at 2.86 ms. iref is the node of the reference loop that holds the reference drain near the tail level. The extractor run at ss, which fails at 17.6 us, was repeated outside CI (private decks v0 to v5). A 10 pF loop capacitor, 10 pF on vbn and a stronger follower all failed, at 17.6, 41.8 and 6.6 us. A plain diode reference in place of the loop ran to the end, which places the fault in the loop, but it brings back the 12 to 18 % mirror error that the bleed sources are now sized against. A step of iref by 10 % in a bias-and-limiter deck settled without overshoot at tt and ss, so the loop is not oscillating at small signal. An rshunt of 1e12 ohm from every node (a simulator setting) let one 90 us ss run finish but did not cure the CI runs. The cause is open, and the loop's stability and start-up are listed.
