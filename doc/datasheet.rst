FMFSKIFSTRIP datasheet
======================

FMFSKIFSTRIP is a 455 kHz IF limiting amplifier and quadrature FM/FSK demodulator for a 1.2 V pager or low-rate FSK receiver on IHP SG13G2. It is placed behind a ceramic IF filter of 1.5 kohm and delivers the demodulated baseband as a voltage at dout. Its demodulation constant is 14.7 mV/kHz at the typical corner, and the whole strip draws 101.1 uA from 1.2 V at 27 C with a 1 mV peak carrier (Supply current).

The limiter is three gain cells with feedforward offset cancellation. Each cell has a crossed second pair whose gates see the cell's input through a pseudo-resistor and cap_cmim low-pass, so the cell amplifies the carrier and cancels its input offset below about 4 kHz. No coupling capacitor and no DC feedback loop around the limiter are needed. A limiting driver turns the limiter output into complementary rail-to-rail square waves, which drive two external tanks through on-chip 2 pF capacitors and switch a PMOS Gilbert-cell detector without a tail source. An rppd and cap_cmim low-pass of about 8 kHz and a five-transistor OTA buffer follow the detector. Every block is biased from one external 2 uA reference current.

The IP has no clocked or digital state, no enable and no reset. It runs once the supply and the reference current are present and its stored levels have settled (Power-up).

Block diagram
-------------

::

                 iref
                  |
             fmfsk_bias ----- vbn vbp vpr vcm vsw vtk (to every block)
                                                          tkp   tkn   (external RLC to vtk)
                                                           |     |
    inp --+-[750]-vcm                                     Cq1   Cq2
          |                                                |     |
          +-> cell 1 -> cell 2 -> cell 3 -> fmfsk_driver --lop/lon, gp/gn--> fmfsk_detector --pdp--> fmfsk_filter --> dout
    inn --+-[750]-vcm    (fmfsk_limiter)

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - fmfsk_bias
     - NMOS and PMOS mirrors from iref, the pseudo-resistor bias vpr, the input level vcm from a half gain cell, and 1:10 replicas of the detector's top device (vsw) and quad (vtk). It contains no loop, so it needs no start-up circuit.
   * - fmfsk_limiter
     - On-chip termination of 750 ohm from each input to vcm and three fmfsk_gain_cell in cascade, 23.5 to 24.1 dB each at the typical corner (Limiter response). This is the only drawn block.
   * - fmfsk_driver
     - One offset-cancelling input cell, a differential to single-ended stage coupled through 2 pF, a slicer and inverters. lop and lon swing rail to rail, gp and gn swing between vdd and vsw.
   * - fmfsk_detector
     - Quadrature capacitors Cq1 and Cq2 (2 pF each), a tail-less PMOS top pair switched by gp and gn, a PMOS quad on the tank nodes and 62 kohm rppd loads.
   * - fmfsk_filter
     - A 1 Mohm rppd and 19 pF cap_cmim low-pass on pdp, buffered by a unity-gain five-transistor OTA with a PMOS input pair.

Pins
----

Levels are given at the typical corner unless stated. Signal levels at inp and inn are differential peak voltages at the pins. The DC levels of iref, inp, inn and vtk are operating points of the CI run's limiter_ac decks at tt, ss and ff, run again outside CI with the analysis cut to an operating point, and the tank swing comes from the waveform bench of `make plots` (see the figure under whole-chain waveforms).

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - Pin
     - Direction
     - Function and level
   * - vdd
     - supply
     - 1.14 to 1.32 V, 1.2 V nominal.
   * - vss
     - ground
     - 0 V, also the substrate.
   * - iref
     - input
     - Reference current of 2 uA into the pin from a source referred to vdd. The pin is a diode-connected NMOS and sits at 0.265 V (0.192 V at ff, 0.341 V at ss). The testbenches load it with 2 pF, which stands for the pad and the source.
   * - inp, inn
     - input
     - Differential IF input. Each pin is terminated on chip by 750 ohm rppd to vcm, which is 1.5 kohm differential and sets the input DC level at 0.669 V (0.683 V at ff, 0.705 V at ss). The source must be floating (ceramic filter or transformer) and carry no DC of its own. The benches cover 100 uV to 100 mV peak and a static differential offset of 20 mV.
   * - tkp, tkn
     - analog
     - Quadrature tank nodes, each driven from lop or lon through its on-chip 2 pF Cq. Each pin takes a parallel L, C and R to vtk: 1 mH, 120.15 pF and 57.2 kohm (Q of 20), which with Cq and the quad's gates tune to 455 kHz at the typical corner. With a 1 mV peak input each pin swings 0.249 V peak against vtk.
   * - vtk
     - output
     - Return level of the two tanks, 0.626 V (0.486 V at ss, 0.832 V at ff). It is decoupled on chip by 2.5 pF and must carry no other load.
   * - dout
     - output
     - Demodulated output, single-ended. 0.285 V with the carrier at 455 kHz, rising 14.7 mV for every kHz above it. The rated load is 10 pF and 1 Mohm to vss.

Operating conditions
--------------------

The IP is signed off at the three corners below, which the specification fixes. ss stresses headroom and bandwidth, and ff stresses the limiter's gain and the extractor corner. The tank and the source resistance are held at their nominal values at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - vdd
     - Temperature
     - Resistors, capacitors, HBT
   * - tt
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - ss
     - slow
     - 1.14 V
     - -20 C
     - worst case (wcs)
   * - ff
     - fast
     - 1.32 V
     - 70 C
     - best case (bcs)

The supply range is 1.14 to 1.32 V and the temperature range -20 to 70 C. Every testbench drives iref with 2 uA, every bench with the limiter feeds its inputs from a floating 1.5 kohm source, and every bench with the filter loads dout with 10 pF and 1 Mohm. The benches with the detector carry the tanks given under pins.

Offsets are untrimmed. The duty, lim_flow_mismatch and limiter mismatch figures below include 20 fixed-seed mismatch samples at each corner, and every other figure is nominal.

Electrical characteristics
--------------------------

Every figure in this section comes from one run, the signoff run of both configurations on commit a7282a7 (made outside CI on 8 cores with ngspice 45 and the kit's models), unless a row names another. The Run column names the configuration: models is signoff/fmfskifstrip.toml and drawn limiter is signoff/fmfsk_limiter.toml, which gave SIGNOFF PASS. The models configuration gave SIGNOFF FAIL in that run only because lim_gain_mismatch, lim_flow_mismatch and the fault uncrossed_cancel_pair were not yet on its pending list, where they now stand. The model rows come from the model bench of the same run (Model parameters).

In that run every bench that contains the limiter simulates its extracted netlist (the drawn layout with extracted capacitance and no wire resistance, its parallel fingers folded into one device each). The bias, driver, detector and filter are schematics with estimated wire loads. The Source column names what a row measures:

- extracted: the limiter alone, from its extracted netlist.
- mixed: the extracted limiter together with schematic blocks (the whole strip, or the limiter and driver in the extractor bench).
- schematic: a bench without the limiter.
- model: the behavioural model.

Note that signoff's own table and values.csv label every row of the models configuration "schematic", although the deck of each run folder holds the extracted limiter.

Where the record kept from that run lacks a figure, the sections below take it from the rerun on commit 732d1d6: a signoff run of the models configuration made by .ci/run on a clean clone outside the project's CI, on a slower host. Its circuit, decks and seeds are those of a7282a7, with the same extracted limiter, and every figure of it that was compared with that run's record (the limiter rows and their mismatch ranges, the block currents, buffer_following, lim_noise and sensitivity) is equal. Its three powerup runs ran past signoff's time limit and give no figure.

Since those runs the duty, discriminator and deviation decks and the model bench's transistor carriers run ngspice's step control at trtol 70, and the sensitivity search steps by its resolution near the sensitivity (Bench CPU times, step control and the sensitivity search). The clean-clone .ci/run of commit 44c0867, outside the project's CI on a slower host, ran them at every corner, and is compared here with the clean-clone .ci/run of commit db4a3b3, whose decks were those before the change. Duty reads 49.98 to 51.29 %, 50.09 to 50.92 % and 50.18 to 52.27 % at tt, ss and ff against 49.95 to 51.30 %, 50.06 to 50.97 % and 50.14 to 52.21 %. demod_kd reads 14.717, 15.760 and 13.433 mV/kHz, each within 0.04 % of its figure before. Every discriminator level moved by up to 1.3 mV, upward at tt and ss and in either direction at ff, so demod_linearity reads 1.458, 1.542 and 2.258 % against 1.388, 1.507 and 1.393 %, and the ff figure is less exact by that much. buffer_following reads 24.79, 23.97 and 24.54 mV against 24.72, 23.95 and 24.44 mV, and model_kd_error 5.513, 5.815 and 5.311 % against 5.773, 5.781 and 5.713 %. The tables below keep the a7282a7 figures of those rows. The sensitivity row comes from the present search, run by signoff sim at each corner on commit 1f1639c, and the CI run of 44c0867 read the same figures (Sensitivity).

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 17 8 10 21

   * - Row
     - Limit
     - tt
     - Worst (corner)
     - Source
     - Run
     - State
   * - lim_gain, limiter gain at 455 kHz
     - at least 60 dB
     - 71.42 dB
     - 66.44 dB (ff)
     - extracted
     - a7282a7, models
     - met
   * - lim_gain_drawn, the same on the drawn limiter's own bench (limiter_drawn)
     - at least 60 dB
     - 71.42 dB
     - 66.44 dB (ff)
     - extracted
     - a7282a7, drawn limiter
     - met
   * - lim_fhigh, upper -3 dB corner. Both corners are taken 3 dB below the gain at 455 kHz. The gain rises above that value between the lower corner and 455 kHz.
     - at least 2.5 MHz
     - 2.902 MHz
     - 2.532 MHz (ss)
     - extracted
     - a7282a7, models
     - met
   * - lim_flow, lower -3 dB corner. Both corners are taken 3 dB below the gain at 455 kHz. The gain rises above that value between the lower corner and 455 kHz.
     - at most 20 kHz
     - 4.836 kHz
     - 11.71 kHz (ff)
     - extracted
     - a7282a7, models
     - met
   * - lim_gain_mismatch (own), gain over 20 samples a corner
     - at least 60 dB
     - 69.22 to 72.93 dB
     - 64.90 dB (ff)
     - extracted
     - a7282a7, models
     - not met: 59 of 60 samples. ss sample 12 finds its operating point only by the transient fallback and gives no figure
   * - lim_flow_mismatch (own), lower corner over 20 samples a corner
     - at most 20 kHz
     - 3.97 to 5.68 kHz
     - 12.38 kHz (ff)
     - extracted
     - a7282a7, models
     - not met: 59 of 60 samples, ss sample 12 as above
   * - duty, 100 uV peak with 20 mV static offset, 20 samples a corner
     - 45 to 55 %
     - 49.95 to 51.30 %
     - 52.21 % (ff sample 15)
     - mixed
     - a7282a7, models
     - met
   * - demod_kd, demodulation constant
     - at least 10 mV/kHz
     - 14.73 mV/kHz
     - 13.43 mV/kHz (ff)
     - mixed
     - a7282a7, models
     - met
   * - demod_linearity, residual from the best-fit line over +-6 kHz
     - at most 5 % of span
     - 1.393 %
     - 1.514 % (ss)
     - mixed
     - a7282a7, models
     - met
   * - supply_current, 1.2 V, 27 C
     - at most 120 uA (goal 100 uA)
     - 101.1 uA
     - tt only
     - mixed
     - a7282a7, models
     - met, 1.1 uA over the goal
   * - fsk2_tt, 2-FSK record at 3.2 kb/s, +-10 kHz, 100 uV peak
     - 0 bit errors
     - 0 of 10 bits, eye 128.2 mV
     - tt only
     - mixed
     - a7282a7, models
     - met
   * - buffer_pm, buffer phase margin with the rated load
     - at least 60 deg
     - 93.71 deg
     - 93.46 deg (ss)
     - schematic
     - a7282a7, models
     - met
   * - fsk4_sep, adjacent 4-FSK level separation
     - at least 25 mV
     - 43.77 mV
     - 38.93 mV (ff)
     - model
     - a7282a7, models
     - met
   * - model_kd_error, model against transistors
     - at most 10 %
     - 5.773 %
     - 5.781 % (ss)
     - model against mixed
     - a7282a7, models
     - met
   * - lim_noise (stretch), input noise at 455 kHz
     - at most 40 nV/rtHz
     - 30.01 nV/rtHz
     - 32.19 nV/rtHz (ff)
     - extracted
     - a7282a7, models
     - met
   * - sensitivity (stretch), 1e-3 bit errors
     - at most 15 uV rms
     - 26.79 uV rms
     - 33.60 uV rms (ff)
     - envelope model
     - 1f1639c, signoff sim
     - not met
   * - buffer_following (own), dout against the filtered pdp at +-10 kHz
     - at most 5 mV
     - 24.72 mV
     - 24.72 mV (tt)
     - mixed
     - a7282a7, models
     - not met, out of reach with the five-transistor OTA
   * - extractor_shift (own), stored level against its input mean, 100 mV carrier
     - at most 30 mV
     - 15.95 mV
     - 28.58 mV (ss)
     - mixed
     - a7282a7, models
     - met
   * - extractor_margin (own), pair B Vds minus Vdsat under 100 mV
     - at least 0 mV
     - 37.75 mV
     - 16.72 mV (ff)
     - mixed
     - a7282a7, models
     - met
   * - powerup_settle (own), duty within 45 to 55 % after a 10 us ramp, with no static input offset
     - at most 1000 us
     - 86.93 us
     - 177.0 us (ss)
     - mixed
     - a7282a7, models
     - met

Rows marked (own) are the project's and go beyond the specification. The specification asks for lim_noise on the schematic, and in this run it was taken on the extracted limiter. Because the extraction holds no wire resistance, that figure contains no wiring noise.

Every duty sample finds its operating point directly. One limiter_ac sample at ss still falls back to ngspice's transient operating point (design notes, whole-chain operating point at ss).

Further figures without a limit of their own, from the clean-clone CI run of commit 7fefe39 on the previous gain cell (not run again on the revised cell):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - dout at -10 kHz and +10 kHz (V)
     - 0.1556, 0.4130
     - 0.1698, 0.4457
     - 0.1389, 0.3731
     - deviation
   * - output filter corner (kHz)
     - 7.955
     - 6.628
     - 9.732
     - buffer_loop
   * - buffer unity-gain frequency (kHz)
     - 312.8
     - 334.9
     - 298.7
     - buffer_loop
   * - limiter supply current, no signal (uA)
     - 49.94
     - 44.30
     - 56.66
     - limiter_ac
   * - extractor margin with a 1 mV carrier (mV)
     - 33.04
     - 51.90
     - 5.610
     - extractor

Discriminator curve
-------------------

The discriminator bench runs the whole strip at five steady carriers, each from its own operating point, with 1 mV peak at the pins. dout is averaged over whole carrier periods from 150 us to the end of each record, which is 200 us long (250 us in the signoff run on commit a7282a7 that the table below comes from; records of the same deck cut at 200 us read within 0.1 mV of the full ones, Bench CPU times). The demodulation constant is the least-squares slope of the five levels, and the linearity figure is the largest residual from that line as a share of the line's change over the 12 kHz span.

.. list-table::
   :header-rows: 1

   * - Carrier offset
     - dout, tt
     - dout, ss
     - dout, ff
   * - -6 kHz
     - 0.1974 V
     - 0.2159 V
     - 0.1754 V
   * - -3 kHz
     - 0.2385 V
     - 0.2608 V
     - 0.2121 V
   * - 0
     - 0.2852 V
     - 0.3112 V
     - 0.2544 V
   * - +3 kHz
     - 0.3315 V
     - 0.3604 V
     - 0.2969 V
   * - +6 kHz
     - 0.3718 V
     - 0.4028 V
     - 0.3344 V
   * - slope
     - 14.72 mV/kHz
     - 15.78 mV/kHz
     - 13.43 mV/kHz

The centre level moves with the detector's rppd loads and its 10 uA current, from 0.254 V at ff to 0.311 V at ss, so a receiver must slice dout against its own mean (as the fsk2 bench does) and never against a fixed level.

.. figure:: plots/discriminator.png

   dout against the carrier offset, mixed, at tt, ss and ff, from the discriminator bench of the signoff run on commit a7282a7 (outside CI), drawn by the plot commands of `make plots` from that run's folder.

4-FSK record
------------

The model bench runs the Verilog-A model of the whole strip, with the tanks and Cq as SPICE elements, on a 4-FSK record of 64 symbols at 1,600 symbols/s (3.2 kb/s) with deviations of -4.8, -1.6, +1.6 and +4.8 kHz and 2 mV peak at the open source. dout is read at each symbol centre. At tt the four levels lie at 0.217 to 0.222 V, 0.266 to 0.271 V, 0.319 to 0.324 V and 0.368 to 0.374 V, and the least gap between adjacent levels is 43.99 mV, between the two upper symbols. The spread within each level comes from the symbols before it, through the low-pass and the tank.

.. figure:: plots/fsk4_levels_tt.png

   dout at the 64 symbol centres of the 4-FSK record, model, tt, from the model bench of the signoff run on commit a7282a7 (fsk4_sep_mv 43.77 mV), drawn by the plot commands of `make plots` from that run's folder.

Limiter response
----------------

The limiter_ac bench drives the limiter from a floating 1.5 kohm source, with the bias block and the driver as load, and takes the small-signal response from limp and limn. The response has a lower corner where the offset extractors take over and an upper corner set by the three cell poles. Both corners are taken 3 dB below the gain at 455 kHz. The gain rises above that value between the lower corner and 455 kHz.

The table below gives each cell's figures in the nominal limiter_ac runs of the rerun on commit 732d1d6 (extracted limiter, Electrical characteristics). The three cell gains add up to lim_gain.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - gain of cells 1, 2, 3 (dB)
     - 23.83, 24.05, 23.54
     - 25.53, 25.65, 25.19
     - 22.33, 22.46, 21.65
   * - pole of cells 1, 2, 3 (MHz)
     - 6.263, 6.314, 5.464
     - 5.599, 5.615, 4.673
     - 7.114, 7.237, 6.641
   * - tail level of cells 1, 2, 3 (V)
     - 0.387, 0.431, 0.448
     - 0.342, 0.364, 0.370
     - 0.471, 0.539, 0.568
   * - output level of cells 1, 2, 3 (V)
     - 0.718, 0.737, 0.741
     - 0.726, 0.733, 0.734
     - 0.760, 0.792, 0.803

.. figure:: plots/limiter_ac_tt.png

   Gain and phase of limp - limn over inp - inn at tt, extracted limiter, from the limiter_ac bench of the signoff run on commit a7282a7, drawn by the plot commands of `make plots` from that run's folder.

Each gain cell has a level loop on its output sources and a DC load on its summing nodes (design notes, gain under mismatch, fourth attempt). The specification holds lim_gain and lim_fhigh at the nominal corners only, and the project's own rows lim_gain_mismatch and lim_flow_mismatch hold the gain and the lower corner over 20 mismatch samples at each corner (Electrical characteristics). Over the 60 samples of the signoff run on commit a7282a7, extracted limiter, 59 read 64.90 to 78.06 dB at 455 kHz, lowest at ff, and a lower corner of 2.82 to 12.38 kHz, highest at ff. ss sample 12 finds its operating point only by the transient fallback and gives no figure. The record kept from that run holds no range at each corner, so the table below comes from the limiter_ac samples of the rerun on commit 732d1d6. Both corners are taken 3 dB below each sample's own gain at 455 kHz.

.. list-table::
   :header-rows: 1

   * - Over 20 samples
     - tt
     - ss, 19 samples
     - ff
   * - gain at 455 kHz (dB)
     - 69.22 to 72.93
     - 73.83 to 78.06
     - 64.90 to 67.60
   * - upper corner (MHz)
     - 2.881 to 2.931
     - 2.516 to 2.561
     - 3.302 to 3.396
   * - lower corner (kHz)
     - 3.967 to 5.679
     - 2.821 to 4.456
     - 10.85 to 12.38

The ss column leaves out sample 12, whose operating point fell back in that run too.

Supply current
--------------

The supply bench runs the whole strip at tt with an ammeter in the supply of each block, 2 uA into iref from a source referred to vdd and the rated load. The figures are averages over the last 22 us of the idle and of the carrier interval (1 mV peak at the pins), and the bias figure includes the 2 uA of iref.

.. list-table::
   :header-rows: 1

   * - Block
     - Current with carrier
   * - fmfsk_limiter
     - 62.6 uA
   * - fmfsk_driver
     - 14.5 uA
   * - fmfsk_bias, with iref
     - 12.1 uA
   * - fmfsk_detector
     - 9.8 uA
   * - fmfsk_filter
     - 2.1 uA
   * - total with carrier
     - 101.1 uA
   * - total without signal
     - 97.1 uA

The figures with the carrier come from the supply bench of the signoff run on commit a7282a7 (mixed: extracted limiter, other blocks schematic). That run's total without a signal was not kept with its record, and 97.1 uA comes from the supply bench of the rerun on commit 732d1d6 (mixed, 101.1 uA with the carrier there too). The supply current is specified at tt only, and the supply bench was not run at ss or ff. Without a signal the limiter alone draws 62.4, 54.7 and 71.2 uA at tt, ss and ff at the operating point of the nominal limiter_ac runs of that rerun (extracted limiter).

Power-up
--------

The powerup bench ramps vdd and iref together from zero in 10 us, with a 100 uV peak carrier at the pins from the start and no static input offset, and runs the whole strip for 1,050 us. The settling time is the time after which the duty cycle of lop stays within 45 to 55 % for the rest of the record. In the signoff run on commit a7282a7 (mixed) it reads 86.93 us at tt and 177.0 us at ss. That run also met powerup_settle at ff, but its ff figure was not kept with the run's record. A clean-clone .ci/run of commit f013fff, outside the project's CI, whose circuit and decks are those of a7282a7 and whose powerup runs had 60 minutes, reads 64.63 us at ff, and 86.93 and 177.0 us at tt and ss as that run did. At tt, as read off the figure below, the duty cycle of lop starts near 100 %, falls to about 70 % by 65 us and to 55 % at 86.9 us, dips to about 49 % near 200 us, rises to about 51 % near 400 us, and rests near 50.5 % from about 600 us.

The settling figures hold with no static input offset. With the 20 mV static offset at the pins, powerup_settle fails at tt: lop is not settled 1,000 us after a 10 us ramp or after a 50 us dip of the supply to 0 V, nor 600 us after the end of a 1 ms ramp, because the precharge leaves the stored levels apart and they then settle through the pseudo-resistors (review runs at tt on commit dad2df8, outside CI, whose circuit is that of a7282a7; no bench of the project runs this case; design notes, power-up with a static input offset).

.. figure:: plots/powerup_tt.png

   Duty cycle of lop in each carrier period after the start of the supply ramp, mixed, tt, from the powerup bench of the signoff run on commit a7282a7 (settled at 86.9 us), drawn by the plot commands of `make plots` from that run's folder.

Layout
------

Only fmfsk_limiter is drawn. It measures 600.3 um by 523.3 um, 314,231 um2, and is free of DRC errors and matches its schematic in LVS (`signoff run signoff/fmfsk_limiter.toml` on commit 0b2e096, which gave SIGNOFF PASS). That DRC run leaves out the density rules, because the configuration does not ask for them on this cell, and signoff runs no antenna rules. The planted fault straight_cross_in_layout, a straight wiring of pair B in cell 2, is caught by LVS in the same run. The extraction holds capacitance only, and signoff's wiring figure for it is 4,762 fF. The plates of the nine 10 pF capacitors, each drawn as two MIM halves, cover about a fifth of it. The bias, driver, detector and filter have no layout, so the area of the whole IP is not known.

.. figure:: plots/fmfsk_limiter_layout.png

   The drawn limiter (build/fmfsk_limiter.gds of commit a7282a7), drawn by scripts/plot_layout.py as in `make plots`. The three gain cells stand side by side, with the extractor capacitors above them.

Whole-chain waveforms
---------------------

.. figure:: plots/chain_waveform_tt.png

   Limiter output, driver outputs, tank, detector and buffer output with 1 mV peak at +3 kHz, mixed, tt, from the waveform bench run by `make plots` on commit 8f4800e. The limiter output swings 0.363 V peak differential.

Not built and not met
---------------------

The items below are open in commit a7282a7. None of them is waived.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - State and reason
   * - sensitivity (stretch)
     - Not met. The complex-envelope model gives 26.8, 20.0 and 33.6 uV rms at tt, ss and ff against 15 uV (signoff sim on commit 1f1639c), because the limiter's own noise over its whole bandwidth takes over at weak signals (Sensitivity).
   * - lim_gain_mismatch and lim_flow_mismatch (own)
     - Not met in one sample. ss sample 12 of limiter_ac finds its whole-chain operating point only by the transient fallback and gives no figure. Every other sample meets both rows (design notes, whole-chain operating point at ss).
   * - buffer_following (own)
     - Not met and out of reach. The five-transistor OTA that the specification names has a loop gain near 20 into the rated 1 Mohm, so dout sits 24 to 25 mV below the filtered detector output. Three attempts are recorded, and every dout figure above already contains this offset.
   * - supply goal
     - The chain draws 101.1 uA at tt, within the 120 uA row and 1.1 uA over the project's goal of 100 uA. The bias block's fractions were not reworked.
   * - planted fault uncrossed_cancel_pair
     - Built and not caught. With pair B of the driver's input cell wired straight, two ff samples read above 55 %, but one ss sample of the patched copy falls back to a transient operating point and one ff sample stops with a time step too small at iref under the duty deck's trtol 70 (clean-clone .ci/run of commit 44c0867), so signoff sees an error of spec:duty rather than a failure. straight_cross_in_layout is caught by LVS, and small_quad_cap by fsk4_sep (Model parameters).
   * - duty cycle below 100 uV
     - Not measured. The driver stage's built-in offset skews the duty cycle more at weaker carriers (design review, D2).
   * - layout of the bias, driver, detector and filter
     - Not drawn. Only the limiter is drawn, so the other blocks are judged on their schematics with estimated wire loads.
   * - own script measuring LU.b and the wide-metal spacing
     - Not built. The layout script draws both rules by construction, and the kit's DRC deck that signoff runs on the drawn limiter measures both.
   * - logic bench, reset test, place and route
     - Not applicable, because the IP has no clocked or digital state.

Outside the sign-off corners
----------------------------

The corner records hold runs made outside CI, each once with signoff sim and without mismatch. They are not part of the sign-off run above. At the crossings of process, temperature, supply and passives every block worked and every row run there was met on the schematic (commit 7ae20ac, previous cell). On the revised cell and the redrawn limiter, limiter_ac and buffer_loop meet lim_gain, lim_fhigh, lim_flow and buffer_pm at every crossing and at sf and fs, with 64.13 dB at ff, 70 C and 1.14 V (commit 5961c15, whose circuit differs only in the start source's length). Under a 100 mV peak carrier for 2 ms the stored levels settle within 4.1 mV of their inputs at tt, ss and ff (extractor_long, same commit).
