Model parameters
================

The behavioural model (model/fmfskifstrip.va, compiled by `make` with OpenVAF) has one Verilog-A module for each block, and the model bench (scripts/model_bench.tcl, bench model) takes every parameter from simulations of the transistor-level blocks at the corner being judged. The block simulations are in scripts/model_blocks.tcl, which the sensitivity bench runs too (Sensitivity). The tanks, the termination and the rated load stay as the SPICE elements of benches/board.inc, and the quadrature capacitors and the quad's gate capacitance are SPICE capacitors of the measured value. The limiter is simulated as its extracted netlist with the fingers folded, every other block as its schematic with estimated wire loads.

Equations
---------

=====================  ================================================================
Module                 Equation
=====================  ================================================================
fmfsk_gain_cell_va     The input less its own low-pass at corner_hz is limited as swing times tanh(gain times input over swing), then passes one pole at pole_hz. The outputs sit at level plus and minus half of it.
fmfsk_driver_va        tanh of the input over 5 mV, a first-order lag of delay over ln 2 (which crosses its midpoint after delay), and a steep tanh to lop and lon, which swing from 0 to supply.
fmfsk_detector_va      pdp is fed from current through the load 2 centre / current, and sits at centre plus s times swing times tanh(slope times v(tkp, tkn) over swing), with s = +1 while lop is high and -1 while it is low.
fmfsk_filter_va        resistance into capacitance, then dout = offset + gain times the capacitor voltage.
=====================  ================================================================

Note that the driver's delay sits ahead of both the tank drive and the detector's switch, so it does not move the phase that the detector compares. It is kept for the waveforms.

Block simulations
-----------------

================  ==========================================================================
Simulation        Parameters taken
================  ==========================================================================
limiter           Whole chain from the 1.5 kohm source. The operating point gives each cell's output level (and the input level for the model's termination). The ac run gives each cell's gain at the carrier, its pole and its lower corner (both at 1/sqrt(2) of that gain). A 40 mV peak carrier at the pins then limits every cell, and 10 to 25 us of it give each cell's swing (half the differential peak-to-peak) and the driver delay (from the rising zero crossing of the limiter output to the next crossing of lop at vdd/2).
detector_1, 0     fmfsk_bias and fmfsk_detector, top gates tied to vsw or vdd (state 1 is lop high), a differential tank voltage swept from -0.6 to 0.6 V about vtk. State 1 gives centre (pdp at zero), slope, swing (half of pdp at +0.6 V less pdp at -0.6 V) and the current. An ac run at the carrier gives Cq (from lop into a held tkp) and the gate capacitance on tkp, each taken as the mean of both states.
filter            fmfsk_bias and fmfsk_filter into the rated load. The dc slope from 0.2 to 0.4 V gives the buffer's gain and offset. The -3 dB frequency from an ideal source and through 62 kohm gives the filter's capacitance and resistance.
================  ==========================================================================

Parameters at each corner
-------------------------

The values come from `signoff sim -j 2 --samples 0 signoff/fmfskifstrip.toml model --corner tt,ss,ff` on commit c0e26c4 (the limiter extracted, the other blocks schematic).

======================  =======  =======  =======  ==========
Parameter               tt       ss       ff       Simulation
======================  =======  =======  =======  ==========
cell 1 gain             15.229   18.489   11.882   limiter
cell 2 gain             15.202   18.503   11.128   limiter
cell 3 gain             15.219   18.432   11.929   limiter
cell 1 pole (MHz)       6.570    5.826    7.728    limiter
cell 2 pole (MHz)       6.634    5.893    8.291    limiter
cell 3 pole (MHz)       6.522    5.607    8.128    limiter
cell 1 corner (kHz)     3.107    2.369    6.117    limiter
cell 2 corner (kHz)     3.144    2.407    6.214    limiter
cell 3 corner (kHz)     3.090    2.335    6.143    limiter
cell 1 swing (V)        0.3185   0.4040   0.2365   limiter
cell 2 swing (V)        0.3619   0.4305   0.3010   limiter
cell 3 swing (V)        0.3647   0.4319   0.3048   limiter
driver delay (ns)       38.43    45.78    32.86    limiter
detector current (uA)   9.918    9.718    9.988    detector_1
detector centre (V)     0.3066   0.3281   0.2802   detector_1
detector slope (V/V)    2.827    3.382    2.378    detector_1
detector swing (V)      0.3219   0.3437   0.2949   detector_1
Cq (pF)                 2.004    2.204    1.805    detector_1, 0
quad gate (pF)          0.1146   0.1149   0.1144   detector_1, 0
vtk (V)                 0.6255   0.4856   0.8325   detector_1
filter resistance (k)   979.0    1069.7   888.9    filter
filter capacitor (pF)   19.26    21.16    17.34    filter
buffer gain             0.9273   0.9308   0.9250   filter
buffer offset (mV)      6.96     8.35     5.40     filter
======================  =======  =======  =======  ==========

Figures
-------

The transistors' demodulation constant is taken in the same bench, on the whole chain, from two steady carriers at -6 and +6 kHz with 1 mV peak at the pins, each 170 us from the operating point and averaged over the whole carrier periods after 120 us. The least-squares slope over carriers at -6, 0 and +6 kHz depends only on the outer two, so the bench no longer runs the centre carrier (it did until commit 00dd14a, and the table below comes from a run with it). The model is run on exactly the same carriers and windows. The 4-FSK record has 64 symbols at 1,600 symbols/s with deviations of -4.8, -1.6, +1.6 and +4.8 kHz, continuous phase and 1 mV peak, and dout is sampled 40 us after each symbol centre. The separation is the lowest sample of each level less the highest sample of the level below it, the least over the three pairs. The tank check runs two steady carriers 500 Hz either side of the model tank's centre and compares the slope of the tank's phase against lop - lon with -2Q/f0 of the tank as loaded by Cq and the quad's gates. Every model transient uses a maximum step of a hundredth of the period of the highest carrier in it.

===============================  =======  =======  =======  ===========
Figure                           tt       ss       ff       Source
===============================  =======  =======  =======  ===========
kd, transistors (mV/kHz)         14.486   15.471   13.240   transistors
kd, model (mV/kHz)               15.325   16.369   13.999   model
kd_error_pct (%)                 5.79     5.80     5.73     model
fsk4_sep_mv (mV)                 43.99    46.73    38.80    model
tank centre (kHz)                455.158  454.787  455.530  model
phase slope (mrad/kHz)           -87.67   -87.64   -87.37   model
-2Q/f0 (mrad/kHz)                -87.89   -88.03   -87.74   model
phase slope error (%)            0.24     0.45     0.42     model
maximum step (ns)                21.748   21.748   21.748   model
steps per period at 459.8 kHz    100.0    100.0    100.0    model
bench CPU time (s)               354      391      339      both
===============================  =======  =======  =======  ===========

The same run's figures and limits are in the models configuration as fsk4_sep, model_kd_error, model_phase_slope and model_step, and every one is met. The transistor ngspice run takes about 70 % of the bench's CPU time.

The shorter transistor record was checked against the discriminator bench at tt (signoff sim on commit 7fefe39, five carriers of 250 us, 14.724 mV/kHz). The same five files cut to 170 us with the window from 120 us give 14.676 mV/kHz, and the three carriers -6, 0 and +6 kHz of that cut give 14.489 mV/kHz, 1.6 % below the discriminator's figure. The difference comes from the curvature that the outer carriers cannot see and is the same for the model, which is run on the same carriers.

Known differences
-----------------

The model's kd is 5.7 to 5.8 % above the transistors' at every corner, and its dout at the centre carrier sits 8 to 13 mV higher. Both point at the detector, whose parameters come from a static sweep. The commutation of the switching pair and the charge of the common source nodes at each switch edge are not in the model, and the transistors' pdp at the centre carrier (0.300 V at tt in the discriminator bench) is 6 mV below the static centre level. The offset moves every level alike and does not change the separation.

The planted fault small_quad_cap draws both quadrature capacitors of fmfsk_detector at a tenth of their area (w=l=11.54u, about 0.2 pF). The model bench takes the smaller Cq from the detector's ac run, and the 4-FSK separation falls to 8.49, 11.03 and 6.69 mV at tt, ss and ff against the 25 mV of fsk4_sep (signoff run --only faults on the models configuration of commit c6a6bbe with the fault's entry and patch added). That run's simulation of the unpatched copy was stopped before its end, because it reruns every bench, so the catch itself is judged by the CI run. Nothing else of the model changes with it.
