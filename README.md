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

The figures below come from a `signoff run` of both configurations on commit a7282a7, made outside CI on 8 cores while up to five other ngspice runs shared the machine, except where the Source column names another run. The models configuration simulates the limiter from its drawn layout, extracted with its wiring capacitance and with the parallel fingers folded into one device each, and every other block as a transistor-level schematic with estimated wire loads between blocks (ngspice 45, the kit's models). On that commit it gives SIGNOFF FAIL, because lim_gain_mismatch and lim_flow_mismatch were not on its pending list and the planted fault uncrossed_cancel_pair was not caught. All three now stand on signoff/pending, and every other failing item was on the list. The drawn limiter's configuration (signoff/fmfsk_limiter.toml) holds its DRC, LVS and the gain of the limiter alone, and gives SIGNOFF PASS. The model rows come from the model bench in the same run (Model parameters). signoff is the project's sign-off, and only its last line SIGNOFF PASS is signed off.

| Row | Limit | tt | Worst (corner) | Source | State |
|---|---|---|---|---|---|
| lim_gain, limiter gain at 455 kHz | at least 60 dB | 71.42 dB | 66.44 dB (ff) | extracted limiter | met |
| lim_gain_drawn, drawn limiter alone | at least 60 dB | 71.42 dB | 66.44 dB (ff) | extracted | met |
| lim_fhigh, upper -3 dB corner | at least 2.5 MHz | 2.90 MHz | 2.53 MHz (ss) | extracted limiter | met |
| lim_flow, lower -3 dB corner | at most 20 kHz | 4.84 kHz | 11.71 kHz (ff) | extracted limiter | met |
| duty, 100 uV peak with 20 mV offset, 20 mismatch samples a corner | 45 to 55 % | 49.95 to 51.30 % | 52.21 % (ff sample 15) | extracted limiter, other blocks schematic | met |
| demod_kd, demodulation constant | at least 10 mV/kHz | 14.73 mV/kHz | 13.43 mV/kHz (ff) | extracted limiter, other blocks schematic | met |
| demod_linearity, over +-6 kHz | at most 5 % | 1.39 % | 1.51 % (ss) | extracted limiter, other blocks schematic | met |
| supply_current, 1.2 V, 27 C | at most 120 uA (goal 100 uA) | 101.1 uA | tt only | extracted limiter, other blocks schematic | met, over the goal |
| fsk2_tt, 2-FSK record at tt | 0 bit errors | 0 of 10 bits, eye 128.2 mV | tt only | extracted limiter, other blocks schematic | met |
| buffer_pm, buffer phase margin | at least 60 deg | 93.71 deg | 93.46 deg (ss) | schematic | met |
| fsk4_sep, model | at least 25 mV | 43.77 mV | 38.93 mV (ff) | model | met |
| model_kd_error, model against transistors | at most 10 % | 5.77 % | 5.78 % (ss) | model against schematic blocks and the extracted limiter | met |
| model_phase_slope (own), model tank phase slope against 2Q/f0 | at most 1 % | 0.41 % | 0.44 % (ss) | model | met |
| model_step (own), model steps per carrier period | at least 100 | 100.0 | 100.0 | model | met |
| lim_noise (stretch), input noise at 455 kHz | at most 40 nV/rtHz | 30.01 nV/rtHz | 32.19 nV/rtHz (ff) | extracted limiter | met |
| sensitivity (stretch), 1e-3 bit errors | at most 15 uV rms | 26.8 uV | 33.6 uV (ff) | complex-envelope model, calibrated against the passband model; signoff sim of the sensitivity bench on commit 1f1639c | not met, stretch (Sensitivity) |
| lim_gain_mismatch (own), 20 samples a corner | at least 60 dB | 69.22 to 72.93 dB | 64.90 dB (ff); ss sample 12 gives no figure, its operating point fell back | extracted limiter | open |
| lim_flow_mismatch (own), 20 samples a corner | at most 20 kHz | 3.97 to 5.68 kHz | 12.38 kHz (ff); ss sample 12 gives no figure | extracted limiter | open |
| buffer_following (own), dout against the filtered pdp | at most 5 mV | 24.72 mV | 24.72 mV (tt) | extracted limiter, other blocks schematic | open, out of reach with the five-transistor OTA |
| extractor_shift (own), strong carrier | at most 30 mV | 15.95 mV | 28.58 mV (ss) | extracted limiter | met |
| extractor_margin (own), pair B Vds minus Vdsat | at least 0 mV | 37.75 mV | 16.72 mV (ff) | extracted limiter | met |
| powerup_settle (own), duty within 45 to 55 % after a 10 us ramp, with no static input offset | at most 1000 us | 86.9 us | 177.0 us (ss) | extracted limiter, other blocks schematic | met |
| cell_offset_gain (own), one cell's DC gain for its input offset | at most 1 | 0.136 | 0.136 (tt) | schematic cell | met |
| cell_range (own), pair A's 3 dB range | at least 40 mV | 51.0 mV | 42.1 mV (ss) | schematic cell | met |
| level_loop_margin (own), level loop phase margin | at least 60 deg | 114.8 deg | 114.8 deg (ss) | schematic limiter | met |
| dc_load_loop_margin (own), DC load loop phase margin | at least 60 deg | 106.3 deg | 103.9 deg (ss) | schematic limiter | met |

Since that run the duty, discriminator and deviation decks and the model bench's transistor carriers run ngspice's step control at trtol 70, and the sensitivity search steps by its resolution near the sensitivity (Bench CPU times, step control and the sensitivity search). The clean-clone .ci/run of commit 44c0867 (outside the project's CI, on a slower host, 5,840 s) ran them at every corner, against a clean-clone .ci/run of commit db4a3b3 whose decks were those before the change: duty reads 49.98 to 51.29 %, 50.09 to 50.92 % and 50.18 to 52.27 % at tt, ss and ff (52.21 % at worst before), demod_kd 14.72, 15.76 and 13.43 mV/kHz (each within 0.04 %), buffer_following 24.79, 23.97 and 24.54 mV, and model_kd_error 5.51, 5.81 and 5.31 %. demod_linearity reads 1.46, 1.54 and 2.26 % against 1.39, 1.51 and 1.39 %: the looser step moves each discriminator level by up to 1.3 mV, in either direction at ff, and the ff figure is that much less exact (design notes, sign-off run past the CI time limit). The table keeps the a7282a7 figures of those rows, and its sensitivity row gives the present search's figures at every corner.

Block currents at tt with a 1 mV carrier (supply bench): limiter 62.6 uA, driver 14.5 uA, bias with iref 12.1 uA, detector 9.8 uA, filter 2.1 uA, 101.1 uA in all, which is 1.1 uA over the project's goal of 100 uA and within the 120 uA row. Each gain cell has a level loop on its output sources and a DC load on its summing nodes from the next cell's stored input mean (design notes, gain under mismatch, fourth attempt). The driver's single-ended stage has a built-in offset, so that its slicer rests in one state at DC and every duty sample finds its operating point directly (design notes, whole-chain operating point at ss). Over the 60 limiter_ac samples the extracted limiter's gain is 64.90 to 78.06 dB except in ss sample 12, whose operating point still falls back. Each cell's output offset is 8.5 to 12.7 mV (one sigma, extracted, Offset budget). At ff, 70 C and 1.14 V the extracted limiter gives 64.13 dB, and every crossing and the skewed corners sf and fs meet the limiter rows (Corner records, signoff sim of the crossings configuration on commit 5961c15, whose circuit differs only in the start source's length, which sets no operating point). The 2 ms strong-carrier run of the revised cell is in Corner records too. The drawn limiter measures 600.3 um by 523.3 um (signoff's area figure 314,230 um2) and is shown in doc/plots/fmfsk_limiter_layout.png.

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
| doc/ | the datasheet, design review table, design notes, offset budget, bench CPU times, the corner records, plots, and the records of attempts on rows out of reach |

## Not built yet

Every item below except the last two also stands on signoff/pending, with its reason.

| item | reason |
|---|---|
| whole-chain operating point at ss with mismatch | one limiter_ac sample at ss (sample 12) finds its operating point only by the transient fallback, so lim_gain_mismatch and lim_flow_mismatch stay open (design notes, whole-chain operating point at ss). Every duty sample now converges directly |
| duty cycle below 100 uV | the driver stage's built-in offset skews the duty cycle more at weaker carriers (design review, D2), and no bench measures it there |
| logic bench, Icarus reset test, OpenROAD flow, logic fault | the IP has no clocked or digital state, so there is none |
| own script measuring LU.b and the wide-metal spacing | signoff runs the kit's DRC deck, which measures both rules, on the drawn limiter, and the layout script draws both rules by construction |
