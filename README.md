# FMFSKIFSTRIP

FMFSKIFSTRIP is a 455 kHz IF limiting amplifier and quadrature FM/FSK demodulator for a 1.2 V pager and low-rate FSK receiver on IHP SG13G2. It sits behind a ceramic IF filter (1.5 kohm termination) and delivers the demodulated baseband at dout. The limiter is three feedforward offset-cancelling gain cells, so it needs no coupling capacitors and no global DC feedback loop. A limiting driver feeds a tail-less PMOS Gilbert-cell quadrature detector whose phase shift comes from an external tank, and an rppd and cap_cmim low-pass with a five-transistor OTA buffer drives the output. Every block is biased from one 2 uA reference current.

```
            iref
             |
        fmfsk_bias ---- vbn vbp vpr vcm vsw vtk (to every block)
                                                     tkp  tkn   (external RLC to vtk)
                                                      |    |
 inp --+-[750]-vcm                                   Cq1  Cq2
       |                                              |    |
       +-> gain cell 1 -> gain cell 2 -> gain cell 3 -> fmfsk_driver --lop/lon, gp/gn--> fmfsk_detector --pdp--> fmfsk_filter --> dout
 inn --+-[750]-vcm       (fmfsk_limiter)
```

## Results

The figures below come from the `signoff run` of both configurations in `.ci/run` on a clean clone of commit 7fefe39 (8 cores, empty HOME). The models configuration simulates the limiter from its drawn layout, extracted with its wiring capacitance and with the parallel fingers folded into one device each, and every other block as a transistor-level schematic with estimated wire loads between blocks (ngspice 45, the kit's models). Its verdict is SIGNOFF OPEN: the rows marked open are on signoff/pending with their reasons. The drawn limiter's configuration (signoff/fmfsk_limiter.toml) holds its DRC, LVS and the gain of the limiter alone, and gives SIGNOFF PASS. Every nominal operating point converged without ngspice's transient fallback, and every transient ran to its end. The model rows come from the model bench (Model parameters).

| Row | Limit | tt | Worst (corner) | Source | State |
|---|---|---|---|---|---|
| lim_gain, limiter gain at 455 kHz | at least 60 dB | 70.94 dB | 63.96 dB (ff) | extracted limiter | met |
| lim_gain_drawn, drawn limiter alone | at least 60 dB | 70.94 dB | 63.96 dB (ff) | extracted | met |
| lim_fhigh, upper -3 dB corner | at least 2.5 MHz | 3.13 MHz | 2.74 MHz (ss) | extracted limiter | met |
| lim_flow, lower -3 dB corner | at most 20 kHz | 5.10 kHz | 10.04 kHz (ff) | extracted limiter | met |
| duty, 100 uV peak with 20 mV offset, 20 mismatch samples a corner | 45 to 55 % | 46.8 to 52.2 % except sample 16 at 57.3 % | 71.0 % (ss sample 10), ss samples 5 and 14 without figure | extracted limiter, other blocks schematic | open |
| demod_kd, demodulation constant | at least 10 mV/kHz | 14.72 mV/kHz | 13.43 mV/kHz (ff) | extracted limiter, other blocks schematic | met |
| demod_linearity, over +-6 kHz | at most 5 % | 1.38 % | 1.51 % (ss) | extracted limiter, other blocks schematic | met |
| supply_current, 1.2 V, 27 C | at most 120 uA (goal 100 uA) | 88.4 uA | tt only | extracted limiter, other blocks schematic | met |
| fsk2_tt, 2-FSK record at tt | 0 bit errors | 0 bits | tt only | extracted limiter, other blocks schematic | met |
| buffer_pm, buffer phase margin | at least 60 deg | 93.7 deg | 93.5 deg (ss) | schematic | met |
| fsk4_sep, model | at least 25 mV | 43.99 mV | 38.80 mV (ff) | model | met in the model bench run of commit c0e26c4 (Model parameters) |
| model_kd_error, model against transistors | at most 10 % | 5.79 % | 5.80 % (ss) | model against schematic blocks and the extracted limiter | met in the same run |
| model_phase_slope (own), model tank phase slope against 2Q/f0 | at most 1 % | 0.24 % | 0.45 % (ss) | model | met in the same run |
| model_step (own), model steps per carrier period | at least 100 | 100.0 | 100.0 | model | met in the same run |
| lim_noise (stretch), input noise at 455 kHz | at most 40 nV/rtHz | 31.7 nV/rtHz | 34.8 nV/rtHz (ff) | extracted limiter | met |
| sensitivity (stretch), 1e-3 bit errors | at most 15 uV rms | 30.0 uV | 36.7 uV (ff) | complex-envelope model, calibrated against the passband model | not met in the sensitivity bench run on commit 85bf8a6 (Sensitivity), stretch |
| lim_flow_mismatch (own), 20 samples a corner | at most 20 kHz | 3.4 to 11.7 kHz except sample 1 at 110.7 kHz | 110.7 kHz (tt sample 1), ss samples 1 and 4 at 80.5 and 46.4 kHz | extracted limiter | open |
| buffer_following (own), dout against the filtered pdp | at most 5 mV | 24.7 mV | 24.7 mV (tt) | extracted limiter, other blocks schematic | open, out of reach with the five-transistor OTA |
| extractor_shift (own), strong carrier | at most 30 mV | 9.9 mV | 22.7 mV (ss) | extracted limiter | met |
| extractor_margin (own), pair B Vds minus Vdsat | at least 0 mV | 39.3 mV | 4.9 mV (ff) | extracted limiter | met |
| powerup_settle (own), duty within 45 to 55 % after a 10 us ramp | at most 1000 us | 223.3 us | 476.0 us (ss) | extracted limiter, other blocks schematic | met |

Block currents at tt with a 1 mV carrier (supply bench): limiter 50.1 uA, driver 14.3 uA, bias with iref 12.1 uA, detector 9.8 uA, filter 2.1 uA. The extracted limiter's gain at tt is 23.6 dB in each cell, with tails at 0.39 to 0.40 V, summing nodes at 0.51 to 0.52 V and outputs at 0.67 to 0.68 V (limiter_ac). The limiter's gain spreads widely over mismatch samples, because each cell's offset and level are left to mismatch (design notes, gain under mismatch). The runs at the crossings of process, temperature, supply and passives, and the 2 ms strong-carrier run, are recorded in Corner records. The drawn limiter measures 600.3 um by 523.3 um (signoff run of its own configuration on commit 0b2e096) and is shown in doc/plots/fmfsk_limiter_layout.png.

## Commands

| command | what it does |
|---|---|
| `make` | generates the 2-FSK source card and compiles the Verilog-A model with OpenVAF (build/model), then runs the typical-corner demonstration (the discriminator curve and the 2-FSK record at tt) and prints their table |
| `make layout` | draws the limiter with Magic from layout/fmfsk_limiter.tcl and writes build/fmfsk_limiter.gds |
| `make plots` | runs the discriminator, powerup, waveform and limiter_ac benches at tt and redraws the datasheet's plots in doc/plots/ (the ss and ff discriminator curves come from a whole sign-off run left in build/, or from FULL_RUN) |
| `make crossings` | runs the shortest benches at the crossings and at the skewed corners sf and fs (outside CI) |
| `make extractor-settling` | runs the 2 ms strong-carrier extractor bench at tt, ss and ff (outside CI) |
| `make model` | compiles both forms of the model, model/fmfskifstrip.va and the complex-envelope form model/fmfskifstrip_envelope.va, into build/model |
| `make test` | the own tests (`tclsh tests/run.tcl`), then the limiter's extraction with its fingers folded (build/fmfsk_limiter.merged.spice) and `signoff run` on each configuration in signoff/ |

`.ci/run` installs the Debian packages the project uses and calls `make test`. Its last line counts the own tests and the sign-off configurations whose verdict is SIGNOFF PASS or SIGNOFF OPEN.

## Tools

| tool | use |
|---|---|
| ngspice 45 with the kit's OSDI models | every simulation |
| signoff | the project's sign-off command. It runs the benches at the corners of the locked limits files, holds every figure to its row, and for the drawn limiter runs DRC, LVS and extraction. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending |
| tclsh 8.6 with tcltest | measurement scripts and their tests |
| IHP SG13G2 kit under $PDK_ROOT | sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim, cparasitic |
| Magic 8.3 with the kit's tech files, netgen, KLayout and its Python module | the limiter layout, its DRC, LVS and extraction (`$PYTHON_EXE` adds the resistor layers that Magic omits) |
| OpenVAF | compiles both forms of the behavioural model into the OSDI libraries that ngspice loads |
| GNU make | build and test entry points |
| gnuplot | the datasheet plots (`make plots`), outside CI |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit for each block, fmfsk_top wires them |
| model/ | the Verilog-A behavioural model, one module for each block, in passband form and in complex-envelope form |
| benches/ | the ngspice testbenches, one for each figure group, with the board parts (termination, tanks, load) in board.inc |
| scripts/ | the measurements that are more than a plain .meas (duty cycle, least-squares slope and residual, bit slicer), the 2-FSK source generator, the model bench with its measurements (4-FSK level separation, tank phase), the sensitivity bench with its bit slicer and search, and the step that folds the extracted limiter's parallel fingers into one device each |
| layout/ | the Magic script that draws the limiter, and the GDS fix for its resistor layers |
| signoff/ | the sign-off configurations (models, and the drawn limiter), the locked limits, the pending list, and the crossings configuration used outside CI |
| tests/ | tests of the measurement scripts, the plot data and the finger folding, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet, design review table, design notes, bench CPU times, the corner records, plots, and the records of attempts on rows out of reach |

## Not built yet

Every item below except the last two also stands on signoff/pending, with its reason.

| item | reason |
|---|---|
| planted fault uncrossed_cancel_pair | not built yet. It is to be caught by spec:duty, which fails without it. straight_cross_in_layout is caught by LVS and small_quad_cap by spec:fsk4_sep |
| level control of the gain cells | the cells have no level control, and their own offset reaches the next cell, so their gain spreads over mismatch samples. Three attempts are recorded in the design notes (gain under mismatch) |
| limiter gain at the ff crossing | the schematic gives 61.4 dB and the extracted limiter 61.3 dB at ff, 70 C and 1.14 V, below the 64 dB that the schematic is to hold at every corner (Corner records, crossings) |
| logic bench, Icarus reset test, OpenROAD flow, logic fault | the IP has no clocked or digital state, so there is none |
| own script measuring LU.b and the wide-metal spacing | signoff runs the kit's DRC deck, which measures both rules, on the drawn limiter, and the layout script draws both rules by construction |
