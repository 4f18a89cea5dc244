Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. They worked concrete cases through it by hand and reported faults that they could show. A second reading of the plan added cases S1 to S3, and the changes made while designing were reviewed in the same way (cases C1 onwards). Every case that held is listed with its state in the first circuit. "Run" names the bench or the private deck that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix, and its state
     - Test or run
   * - R1
     - Detector without a tail and with its top devices driven fully on: the quad current grows with the tank swing, pdp leaves the buffer's range and the demodulation constant and linearity fail.
     - high
     - Fixed. The top devices' gates swing between vdd and vsw from a 1:10 replica, so the device that is on is a saturated 10 uA source. The replica sinks are cascoded because vsw follows vdd. Private runs: 9.9 to 10.2 uA for tank swings of 0.07 to 0.38 V peak at tt.
     - discriminator (pdp printed at each carrier), deviation, supply (detector current)
   * - R2
     - Output conductance at ff costs 1.5 to 2.7 dB per cell, giving 55 to 58.5 dB against 60 dB.
     - high
     - Held, with a change. The kit's NMOS drain conductance in weak inversion is about I/1 V and hardly falls with length, so long devices alone were not enough. A cross-coupled pair on a 0.75 uA tail cancels part of it. limiter_ac at ff gives 61.4 dB.
     - limiter_ac at every corner, with per-cell gain
   * - R3
     - A single pseudo-resistor rectifies the limited swing and pumps the stored level up by about 0.4 V, putting pair B in triode.
     - high
     - Fixed with a change. The balanced element alone still pumped about 200 mV (follower body effect). A 1 Mohm rhigh and 2 pF low-pass in front of it leaves 3 mV of shift at tt. Clamp devices were added so that Newton can solve the element.
     - extractor (shift_mv, margin_mv) at every corner
   * - R4
     - The extractor corner depends exponentially on the DC level at its terminals, so mirror error or the previous cell's offset takes lim_flow past 20 kHz, and CI sees only the nominal part.
     - high
     - Fixed as planned: element gate referred to its own node, vcm from a replica half cell, and the project's own row lim_flow_mismatch over 20 samples at each corner.
     - limiter_ac with 20 mismatch samples at tt, ss and ff
   * - R5
     - The planted fault uncrossed_cancel_pair in the drawn gain cell would not reach the extracted netlist.
     - high
     - Accepted. The fault is in the driver's input cell, which stays schematic, and its patch swaps the drains of pair B. With it, duty reads 46.12 to 56.17 % at ff over 20 samples, two samples above 55 % (signoff sim on a patched copy of commit 4e3723c).
     - signoff faults (uncrossed_cancel_pair, not caught, because one ss sample of the patched copy falls back to a transient operating point, on the pending list)
   * - R6
     - Small pair A devices give each cell an output offset of about 56 mV, which compresses the next pair A's gain at two sigma.
     - medium
     - Held. Pair A is w=20u l=1u with neutralising capacitors of its Cgd. The feedforward cancellation also needs pair B's transconductance equal to pair A's, which the first circuit missed (case C4).
     - duty with 20 mismatch samples at each corner
   * - R7
     - The buffer's input range at ss and +10 kHz was not measured.
     - medium
     - Range held: the PMOS-input OTA keeps its tail saturated at 0.5 V input at ss. The following error misses the project's 5 mV row with the specification's five-transistor OTA into the rated 1 Mohm (case C5).
     - deviation (buffer_error_mv, span_mv) at every corner
   * - R8
     - The supply table undercounted replicas, the driver's input cell and the Cq charge.
     - medium
     - Fixed. The supply bench measures each block through its own ammeter. The total is under the 100 uA goal at tt.
     - supply at tt
   * - R9
     - At the plan's rates fsk2 alone would take 33 minutes of CI.
     - medium
     - Measured in the CI run, see the bench CPU times. The whole chain runs about 0.5 s of CPU for each microsecond of transient, so fsk2 is the longest run.
     - doc/bench_times.rst
   * - R10
     - The model's tank detunes at 25 steps a period, and a 10,000-bit passband record is too long.
     - medium
     - Every tank transient in the benches uses a 22 ns maximum step, a hundredth of the carrier period. The passband model runs at a hundredth of the period of the highest carrier in each record, and its steady-carrier test holds the tank phase slope within 1 % of 2Q/f0. The complex-envelope form (Sensitivity) holds its tank phase slope within 0.07 % of 2Q/f0 at a 2 us step, and its kd within 0.7 % of the passband form's.
     - model (rows model_step and model_phase_slope), and the sensitivity bench's envelope_phase_slope_error_pct
   * - R11
     - At ss the 0.53 V output level must hold the next pair's VGS and tail with about 30 mV to spare.
     - medium
     - Held with a change. The load drop is now about 0.45 V (six bleed units), which leaves the tails at 0.48 V at tt. At ss the whole chain's operating point does not converge yet, so ss headroom is not shown (case C2).
     - limiter_ac per-cell tail voltage at every corner
   * - R12
     - The extractor capacitors start at 0 V and need about 0.8 ms to reach their level at power-up.
     - low
     - Not built yet. The clamps in the element now charge the capacitors to within one threshold at once. The powerup bench is on the pending list.
     - powerup (pending)
   * - R13
     - The specification asks for an own script measuring LU.b and the wide-metal spacing.
     - decision
     - Kept as planned: the layout is not drawn yet, and the kit's DRC deck run by signoff will measure both rules on it.
     - signoff drc on the drawn limiter (pending)
   * - S1
     - The extractor bench ended at 60 us, before the pseudo-resistor's upward drift under a strong carrier showed (about 0.25 V after 1 ms).
     - high
     - Fixed. The element's drift was reproduced and cut by the low-pass in front of it (R3). A private 1.5 ms run of the limiter and driver at 100 mV peak held every stored level within 5 mV. The committed bench runs 120 us from levels set by .ic, which is shorter than the settling, so the long run is recorded here and not repeated in CI.
     - extractor, and the private 1.5 ms run
   * - S2
     - The pseudo-resistance varies as exp((|Vtp| - Vtn)/nUT), which ss and ff hide and skewed corners show.
     - medium
     - Fixed in part. vpr now comes from a replica that equates the follower's VGS with a matching PMOS's VSG at an iref-derived current. Private runs at sf and fs gave flow_khz of 5.7 and 4.6 kHz. The replica's follower sits at another body bias than the element's, so the resistance still moves from 11 Mohm at ss to 3.9 Mohm at ff (case C3).
     - limiter_ac, private runs at sf and fs
   * - S3
     - The sensitivity model filters the limiter's own noise to the 15 kHz IF band, which makes the recorded sensitivity far too good.
     - high
     - Fixed. Only the signal and the source noise pass the 15 kHz filter, and the limiter's noise is added after it. The envelope carries that noise within about 250 kHz of the carrier, so its scale is calibrated against noisy passband runs whose noise reaches past the cells' poles. The sensitivity then comes out at 22.1 to 36.7 uV rms against 15 uV (Sensitivity).
     - sensitivity (stretch, not met)
   * - C1
     - The element's rhigh low-pass loads every cell output by about 1.3 uS at ff, which cost about 2 dB of limiter gain.
     - high
     - Open. The gain was restored with a stronger cross pair (61.4 dB at ff). Raising the low-pass resistance and lowering its capacitance in the same ratio would remove the load.
     - limiter_ac at ff
   * - C2
     - The cross pair nearly cancels the output conductance at DC at -20 C, so the whole chain's operating point fails Newton at ss and ngspice falls back to a transient one that leaves the extractors uncharged.
     - high
     - Open and listed. tt and ff converge after the pairs were equalised, the element clamped and the slicer given 0.1 uA of hysteresis. A cross pair that acts only at the carrier, or less drain conductance, is needed.
     - duty, limiter_ac at ss
   * - C3
     - The vpr replica's follower runs at another body bias than the element's, so the element's resistance does not track UT (6.5, 11.1 and 3.9 Mohm at tt, ss and ff).
     - medium
     - Open. Holding the replica's common node at vcm would give its follower the element's body bias.
     - lim_flow_mismatch at ff
   * - C4
     - Pair A and pair B ran at different inversion levels (116 and 87 uS), so each cell kept a DC gain of about 4 and the static offset was not cancelled.
     - high
     - Fixed. Pair B is now w=34u l=2u ng=4, and the DC gain of a cell is -0.05 at tt and +0.06 at ff (private DC sweeps).
     - duty with its 20 mV static offset
   * - C5
     - The specification's five-transistor OTA into the rated 1 Mohm has a loop gain near 20, so dout sits 2 to 26 mV below the filtered detector output and kd loses about 6.5 %.
     - medium
     - Out of reach as specified: three recorded attempts (2, 6 and 10 uA tails) all miss 5 mV. A two-stage amplifier meets it but is not the circuit the specification names. The row stays unmet and listed.
     - deviation
   * - C6
     - The slicer's edges are driven by unequal currents, which skews the duty cycle by up to 1.7 points at tt before any offset.
     - low
     - Open. The duty row is met at tt and ff with this skew.
     - duty
   * - C7
     - The reference mirror now closes a loop (a follower with a 2 pF dominant pole holds the reference drain near the tail level). At ss every long whole-chain transient stops near 60 us with a time step too small at node iref, and the loop's stability and start-up are not shown.
     - high
     - Open and listed. A loop-gain bench of the reference loop at every corner, and a start-up run, must come with it, or the mirror must return to an open design with matched drain voltages.
     - discriminator, deviation, extractor at ss

The states above are those of the first circuit. The first circuit was then run from a clean clone and at the crossings, and its revised plan (cascoded gain cell, open bias) was read by one reviewer with only the requirements and the plan. Cases V1 to V8 come from the runs and V9 to V12 from that reading. Their state in the second circuit follows.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix, and its state
     - Test or run
   * - V1
     - The cross-coupled pair on each cell's outputs acts at DC, so at -20 C the whole chain's operating point fails Newton and falls back to a transient one with the extractors uncharged.
     - high
     - Fixed. The cross pair is gone and each cell has a cascode. The whole chain at ss still failed Newton until the driver's single-ended stage was coupled and its slicer lost its hysteresis (design notes, whole-chain operating point at ss). Every operating point of the sign-off run now converges at tt, ss and ff, except duty's ss sample 8.
     - limiter_ac and duty at ss
   * - V2
     - With mismatch a cell latches on the same positive feedback (one lower corner of 411 kHz).
     - high
     - The latch is gone with the cross pair, but the gain spreads widely over the mismatch samples from the cells' common-mode gain of about -1 and the missing level control. Open and listed.
     - lim_flow_mismatch, 20 samples at each corner
   * - V3
     - 60.6 dB at ff, 70 C and 1.14 V on the schematic leaves nothing for extraction.
     - high
     - Improved, not met: 64.0 dB at ff and 61.4 dB at the crossing on the schematic. The extracted limiter gave 64.1 dB at ff once the driver's bias lines had two filter sections, but its upper corner fell to 1.31 to 1.91 MHz (design notes, carrier on the shared bias lines). With the wiring drawn twice more it gives 63.96 dB at ff and 61.33 dB at the crossing, with an upper corner of 3.13, 2.74 and 3.76 MHz at tt, ss and ff, and the models configuration now judges the limiter rows on it (design notes, wiring capacitance on the cell outputs). The crossing stays below the project's 64 dB and is listed.
     - limiter_ac, limiter_drawn, the crossing run
   * - V4
     - The reference loop stops the long ss transients and the 4 ms fsk2 record with a time step too small at iref.
     - high
     - Fixed. The mirrors are open and the benches load the iref pin with 2 pF. The stops that remained came from the slicer's hysteresis, not from the reference: two reproduced stops ran through once it was taken out, and it is gone from the driver (design notes, time step failure at node iref).
     - fsk2, extractor, powerup
   * - V5
     - The vpr replica's follower sits at another body bias, so the element spans 3.9 to 11 Mohm.
     - medium
     - Fixed. The replica's gate node is held at the element's level by followers from vcm, and the element spans 6.3 to 9.9 Mohm over tt, ss, ff, sf and fs.
     - limiter_ac at sf and fs (private decks), lim_flow_mismatch
   * - V6
     - The extractor bench runs 120 us, while strong-carrier pumping acts over milliseconds.
     - medium
     - Added as a bench outside CI, extractor_long (2 ms at 100 mV peak), run by `make extractor-settling`. The stored levels settle within 1.1 mV of their inputs at every corner (Corner records, extractor settling).
     - extractor_long
   * - V7
     - fsk2 takes about 1,870 s of CPU and sets CI's wall time.
     - medium
     - Lead-in cut to 125 us (3.875 ms record). With the slicer's hysteresis gone the record takes 1,466 s in CI, against 1,911 s before. The pattern is now ten bits that hold every three-bit context (3.25 ms), and the deck runs at reltol 1e-3 with the KLU solver, which reads the same bits and eye opening at tt as the sign-off options in less than half the CPU time. The bench times are recorded from a whole sign-off run.
     - doc/bench_times.rst
   * - V8
     - The five-transistor OTA's gain of about 0.93 costs about 6.5 % of kd.
     - medium
     - Unchanged. The row stays out of reach and listed. The model carries the buffer gain measured into the rated load at each corner (0.925 to 0.931).
     - deviation, model
   * - V9
     - A cascode-gate diode at 1/20 of the cascode's density puts the summing node below the tail.
     - high
     - Fixed. The diode runs at about 110 times the cascode's density, in moderate inversion, and pair A's drain-source voltage is 0.11 to 0.13 V at every corner.
     - limiter_ac (cellN_vds_a_v)
   * - V10
     - Pinning the replica's common node to vcm without a servo removes iref from the element current.
     - high
     - Avoided. iref sets the replica's VSG through xmps, and the followers from vcm only set the body level.
     - limiter_ac at the corners
   * - V11
     - With the drains hidden, full steering starves pair B.
     - medium
     - Fixed with an anti-parallel clamp across each cell's outputs, off at small signal. The strong-carrier margin is judged by extractor.margin_mv.
     - extractor at every corner
   * - V12
     - One shared tail-level reference misses each cell's own input level.
     - medium
     - Fixed. Each cascode gate comes from its own cell's tail.
     - limiter_ac per-cell levels

The second circuit departs from the revised plan in the output sources, the short pair B, the element's low-pass and clamps, the replicas, the driver's bias filter and the benches' reference pin. That change was read by one reviewer who had only the requirements, the plan and a list of the departures, by hand calculation. The reading came after the change had been simulated, not before. Its cases are D1 to D7.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix, and its state
     - Test or run
   * - D1
     - At ss the 206 kohm load at 3 uA drops 0.67 V, which would leave the outputs at 0.47 V and the tails of pairs A and B in triode.
     - high
     - Not borne out by simulation. limiter_ac at ss gives cell outputs of 0.70 to 0.72 V and tails of 0.34 to 0.35 V, because the loads carry less than 3 uA there. The load current rests on a difference of NMOS and PMOS units, so the output level has little margin against mirror error (see D2 and D4).
     - limiter_ac per-cell levels at ss
   * - D2
     - The widened reference fingers aim the unit current at a drain of 0.45 V, but the tails sit lower, so the units are not at 1 uA where they work.
     - medium
     - Open. The tails sit at 0.39 V at tt in limiter_ac, and the comment in fmfsk_bias was corrected. The reference drain is to be held at the tail level by an open cascode.
     - bias unit currents (private deck), limiter_ac
   * - D3
     - Pair B of 4 um2 per device raises a cell's input offset to about 3.3 mV (one sigma) and its output offset to about 65 mV, which compresses the next cell's gain.
     - medium
     - Open, consistent with the gain spread over mismatch samples (design notes, gain under mismatch). A wider pair B was tried and cost drain headroom at ff.
     - lim_flow_mismatch, duty with 20 samples
   * - D4
     - The 1:4 vcm replica's small devices give vcm a random error of about 56 mV (one sigma), which sets cell 1's input level.
     - medium
     - Open. Private limiter_ac runs over the 20 samples measured 30 mV (one sigma) at tt. A replica three times larger gave 25 mV and left the gain spread unchanged, so vcm is not the main cause of the spread (design notes, gain under mismatch).
     - limiter_ac with mismatch samples
   * - D5
     - In limiting the tail follows the high input, and the differential clamp does not keep the steered side's summing node above pair B's saturation, so margin_mv is near zero at tt.
     - medium
     - Checked by simulation where it ran: extractor margin_mv is 39.7, 74.0 and 5.3 mV at tt, ss and ff under the 100 mV carrier, so the margin holds but is thin at ff. A floor clamp on each side is the proposed fix.
     - extractor at every corner
   * - D6
     - The ac benches put a 20 mV ideal source between the limiter and the driver, which the specification forbids, and the driver's extractor cancels most of it.
     - medium
     - Fixed. limiter_ac and limiter_drawn lost theirs once the driver had its bias filter, and the extractor bench lost its two once the driver's single-ended stage was coupled. Its operating points now converge at every corner, and it reads a shift of 8.9, 21.7 and 1.5 mV and a margin of 39.7, 74.0 and 5.3 mV at tt, ss and ff.
     - limiter_ac, limiter_drawn, extractor
   * - D7
     - The comments gave the cascode-gate diode's density ratio as 110 (it is about 30) and the driver's bias filter as 80 kHz (it is 40 kHz).
     - low
     - Both comments corrected. Pair A's drain-source voltage is 0.11 to 0.13 V at every corner in limiter_ac.
     - limiter_ac (cellN_vds_a_v)

The third change replaces the slicer's hysteresis with a coupled single-ended stage in the driver and adds a differential clamp across the driver's input cell. It was read by one reviewer who had only the requirements and a description of the changed driver, by hand calculation and with small decks of generic devices. The reading came after the change had been simulated. Its one case is E1. The reviewer also worked the duty cycle under the coupling's mean slicing, the 2-FSK and 4-FSK records through the 40 kHz high-pass, the clamp's offset and noise, the loading of outp and outn, rhigh leakage, power-up and the supply current, and found no fault there.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix, and its state
     - Test or run
   * - E1
     - The coupling holds the single-ended stage at zero input at DC, which is the slicer's trip point. The stage pair's offset (3.9 mV, one sigma) then decides the state of lop, lon, gp and gn with no carrier, and in about 5 % of samples the first inverter rests mid-rail and draws crowbar current.
     - medium
     - Open. The proposed fix, a 2:1 stage pair that puts the trip 23 mV off zero, was tried on duty at ss with 20 samples: sample 8 then gave a figure, but sample 1 moved to 65.9 % and sample 17 to 59.6 %, because in the samples where the limiter's gain collapses the stage sees a small swing and the fixed offset skews it. The nominal slicer rests at 0.09 to 0.15 V at zero input (private op runs), and the fix waits for the limiter's gain spread to be mended.
     - duty with 20 samples at each corner, the operating point of every bench

Review of the offset range
--------------------------

The fourth change gives each gain cell an offset range: a level control on its output sources, a DC load on each cell's summing nodes driven from the next cell's stored input mean, pair B at pair A's current and inversion level, 10 pF stored levels and a precharge at power-up. The plan's revision for offset range was read first by one reviewer who had the requirements, the plan, the cell netlists, the design notes and the corner records (W1 to W5). The first netlist of the changed cell was then read by one reviewer who had only the requirements, the plan, the changed netlists and the hand-sizing note, by hand calculation and with single-device decks of the kit, before the changed cell was simulated (X1 to X12). The states below are those of the cell as taken in (commit 5b6c203), judged on a signoff run of the models configuration on that commit, outside CI, with the extracted limiter, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix, and its state
     - Test or run
   * - W1
     - Pair B's drains on the outputs would add its drain conductance (about 2.2 uS at 4.5 uA even at l=8u) to each output and cost 2.6 to 5.4 dB a cell, leaving 45 to 53 dB at ff, 70 C, 1.14 V.
     - high
     - Kept out. Pair B stays on the summing nodes behind the cascode, and the DC loads of the next cell stand there too.
     - limiter_ac at the crossing ff, 70 C, 1.14 V (crossings configuration)
   * - W2
     - Range bought with current at a fixed gm moves pair A into moderate inversion, raises its offset and its gate capacitance on the previous output, and takes the extracted upper corner at ss to about 2.1 to 2.4 MHz.
     - high
     - Pair A is kept at 20u/0.5u and 4 uA a side. The extracted upper corner at ss is 2.54 MHz, and at least 2.51 MHz over the 20 samples, against 2.5 MHz (design notes, upper corner of the redrawn limiter).
     - limiter_ac with the layout key at ss
   * - W3
     - On sizes alone the range is 1.4 to 2.9 times the output offset, against the three times that the plan asks for.
     - high
     - The DC load on each cell's summing nodes lowers the cell's DC gain for its own offset by 1 + T0 (T0 of 9.6 to 12.8 dB, loop_gain bench). cell_sweep's offset gain is at most 0.13 at ss. The range against the one-sigma output offset is not yet written down as a figure (offset budget not built).
     - cell_sweep, loop_gain, lim_gain_mismatch over 20 samples
   * - W4
     - A cell's common-mode gain of -1.0 to -1.4 passes a level error from cell to cell and crushes the third cell's cascode.
     - high
     - Each cell's output sources are set by a level loop that compares the next cell's front nodes with the cell's own stored input mean. The common-mode gain over 20 schematic samples is -0.32 to 0.44.
     - limiter_ac (cellN_cm_gain, vds_c_min_v)
   * - W5
     - A pair B deeper in weak inversion than pair A saturates first and leaves about 14 mV times gm at the output at an 80 mV input offset.
     - medium
     - Pair B runs at pair A's current with pair A's W/L (14u/0.35u against 20u/0.5u), and its tail carries pair A's 8 uA.
     - cell_sweep (offset_gain under 1 at every corner)
   * - X1
     - Fractional currents made from the bias unit with a longer channel are wrong in this kit, because a longer channel has a lower threshold. A 2u/4u device carries 0.44 to 0.64 uA in place of 0.25 uA, the bleeds 6.1 to 7.2 uA in place of 4 uA, and the outputs sit within 60 mV of vdd at tt, so the limiter has no gain.
     - high
     - Fixed. Every fraction is whole units in series (two give 0.42 to 0.43, three 0.26 to 0.28 of a unit), and the bleeds have a line of their own from two series units (design notes, fractions made by a longer channel).
     - limiter_ac levels and limiter_ua at every corner
   * - X2
     - The last cell's DC load had its gates on vcm, so cell 3's own offset reached the driver's input cell at the full DC gain, about 52 to 84 mV (one sigma), against that cell's range of 43 to 58 mV.
     - high
     - Fixed. The limiter has a fourth pair of extractors on its outputs (xpr4p, xpr4n, 10 pF each), which drives the DC load on cell 3's summing nodes. Over 20 samples at each corner every duty sample that gives a figure lies within 47.7 to 50.6 %.
     - limiter_ac (cell3_offset_mv), duty with 20 samples
   * - X3
     - The 64 dB on the schematic at ff, 70 C, 1.14 V is not reached (about 61.6 dB by hand), because the lift of the level loop is small and the cascode leaves saturation at rest.
     - high
     - Met. The crossing reads 64.18 dB on the schematic and 64.13 dB extracted (signoff sim of limiter_ac in the crossings configuration at ff_low).
     - limiter_ac at ff_low
   * - X4
     - With the level loop referred to the cell's own input mean, the common-mode gain lands within -0.5 to 0.5 only by the loop gain cancelling the tails' -1.0 to -1.4, and leaves that window with the fractions of X1.
     - medium
     - Met as measured. The loop senses the next cell's front nodes against the cell's own stored input mean, and the common-mode gain over 20 schematic samples at each corner is -0.32 to 0.44. A fixed replica reference was not tried.
     - limiter_ac (cellN_cm_gain)
   * - X5
     - Under the 100 mV carrier the cascode and pair A lose their room on each heavy half cycle, and pair B's margin, already 2 to 4.6 mV at ff, falls below zero.
     - high
     - Open as a case, met as a row. The extractor bench reads pair B's least margin under the strong carrier at 37.8, 54.4 and 16.7 mV and the stored-level shift at 15.9, 28.6 and 4.8 mV at tt, ss and ff. Pair A in triode on the heavy half cycle was not measured.
     - extractor at every corner
   * - X6
     - The level loop's sense pairs see the limited swing, beyond their linear range, so the loop loses its gain under a strong carrier.
     - medium
     - Fixed. Each loop reads the front node of the next cell's extractor (2 Mohm and 1 pF, 80 kHz), where about 50 mV of the limited carrier is left (design notes, output level under a limited carrier).
     - extractor (shift_mv at ss)
   * - X7
     - From 0 V the 10 pF stored levels take 0.9 to 1.7 ms to charge and the outputs rise to vdd cell by cell, so power-up misses 1 ms.
     - high
     - Fixed. A PMOS switch from each cell input to its stored level conducts until the start node passes about 0.3 V, some 60 us after the ramp. powerup reads 82.5, 155.1 and 49.1 us at tt, ss and ff.
     - powerup at every corner
   * - X8
     - The element's second sink gives 0.57 to 0.71 of the replica's current, not 0.42, so the lower corner is about 17.5 kHz at ff over the samples.
     - medium
     - Met. The lower corner over 20 samples is at most 12.13 kHz in the 59 samples that give a figure (extracted limiter). ss sample 12 falls back to a transient operating point and gives none.
     - limiter_ac flow_khz over 20 samples
   * - X9
     - The 2 Mohm and 1 pF front filter of each extractor loads the previous output and takes the extracted upper corner at ss to about 2.4 MHz.
     - medium
     - Counted. The extracted upper corner at ss is 2.54 MHz, and at least 2.51 MHz over the samples, against 2.5 MHz. The 10 Mohm and 0.2 pF filter proposed was not tried, because its end capacitance would grow about five times (design notes, end capacitance of the pseudo-resistor low-pass).
     - limiter_ac with the layout key at ss
   * - X10
     - The range is 3.35 times the output offset at ss by hand and not shown at -20 C and 70 C at tt, with T0 computed from too low a cascode conductance.
     - low
     - Met as measured. cell_sweep gives the range at each corner (51.0, 42.1 and 59.0 mV at tt, ss and ff), and each cell's output offset over the 20 limiter_ac samples is 8.3 to 12.5 mV (one sigma, extracted), and 12.71 mV extracted and 13.16 mV on the schematic in reruns on commit d277d78, so the ratio is at least 3.2. The row cell_range holds the range to 40 mV, three times the largest offset. The contributor-by-contributor budget is in the Offset budget, whose root-sum-square total of 11.1, 11.6 and 10.9 mV at tt, ss and ff lies within 1 % of the pooled extracted offsets.
     - cell_sweep, Offset budget
   * - X11
     - One cell takes about 21.2 uA, and the DC-load tail of cell 1 and the last cell's stand-in waste 3.7 uA, so the limiter takes about 65.5 uA against 64 uA.
     - low
     - Fixed in part. Cell 1 carries no DC load and the stand-in is gone, and the limiter draws 62.6 uA at tt. The chain draws 101.05 uA against the project's goal of 100 uA (on the pending list) and the 120 uA row. The bias block's fractions were not reworked.
     - supply at tt
   * - X12
     - Neither loop of the cell has a loop-gain bench.
     - low
     - Fixed. loop_gain breaks the second cell's level loop and its DC load loop with 1e9 H and 1 F and reads phase margins of 114.8, 114.8 and 118.9 degrees for the level loop and 106.3, 103.9 and 108.3 degrees for the DC load loop at tt, ss and ff (rows level_loop_margin and dc_load_loop_margin).
     - loop_gain at every corner

Review of the driver's built-in offset
--------------------------------------

The driver's single-ended stage was given a built-in offset (xmd1 three times as wide as xmd2) so that its slicer rests in one state at DC. One reviewer with only the specification and the driver's netlist read it after it had been simulated, by hand calculation and with private decks of the stage and the input cell fed from an assumed source. The stage's offset from the reviewer's DC sweep is 49.2, 41.2 and 56.7 mV at tt, ss and ff, larger than the 30 mV first estimated, because the pair runs in moderate inversion. The reviewer found the operating point and headroom, the resting state against mismatch, the supply current, noise, power-up and the discriminator's zero unaffected.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Case
     - Fault and failing case
     - Severity
     - State
     - Run
   * - D1
     - The offset skews the duty cycle by about twice the offset over the slope at the stage input. With a 100 mV peak sine at the driver input, which is 100 uV at the limiter input at the specification's least gain of 60 dB, the reviewer's deck gives 55.4 % at tt against 49.3 % with equal devices.
     - high
     - Counted. The limiter gives at least 64.9 dB over the 60 mismatch samples, and the duty bench at 100 uV peak with 20 mV of static offset reads 49.95 to 51.30 % at tt, 50.06 to 50.97 % at ss and 50.14 to 52.21 % at ff, with 2.8 points of room (signoff run on commit a7282a7, outside CI). A ratio nearer 1.3, which the reviewer proposed, was not tried, and a ratio of 2 left two ss samples falling back.
     - duty over 20 samples at every corner
   * - D2
     - The skew grows as the carrier weakens, since the slope falls with the amplitude until the signal clips. At 30 mV peak at the driver input the reviewer's deck gives 70.8 %, and below about 18 mV peak the slicer would stop toggling.
     - medium
     - Open. No bench measures the duty cycle below the specification's 100 uV, and the item stands on the pending list.
     - none

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Case
     - Fault and failing case
     - Severity
     - State
     - Run
   * - S1
     - Supply, power-up and mismatch figures were the previous cell's, start-up was claimed for any input, and the corners' reference was unstated.
     - medium
     - Fixed in the datasheet. With 20 mV static offset, power-up fails at tt.
     - review, dad2df8
