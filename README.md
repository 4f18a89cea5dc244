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

Every figure below comes from transistor-level schematic simulation (ngspice, kit models, estimated wire loads) in the `signoff run` of `.ci/run` on a clean clone, in the models configuration (commit edc1265; the run of commit e166faa gave the same figures). None comes from the model or from an extracted layout, since neither exists yet. The verdict of that run is SIGNOFF OPEN: the rows marked open are on the pending list with their reasons.

| Row | Limit | tt | Worst (corner) | State |
|---|---|---|---|---|
| lim_gain, limiter gain at 455 kHz | at least 60 dB | 68.4 dB | 61.4 dB (ff) | met on the schematic |
| lim_fhigh, upper -3 dB corner | at least 2.5 MHz | 3.40 MHz | 1.58 MHz (ss) | open: at ss the operating point falls back to a transient one |
| lim_flow, lower -3 dB corner | at most 20 kHz | 6.7 kHz | 11.1 kHz (ff) | met on the schematic |
| duty, 100 uV peak with 20 mV offset, 20 mismatch samples a corner | 45 to 55 % | 46.9 to 50.8 % (19 of 20 samples) | 41.9 % (ff sample 9), no figure in 25 of 60 samples | open |
| demod_kd, demodulation constant | at least 10 mV/kHz | 12.85 mV/kHz | 11.49 mV/kHz (ff), no figure at ss | open at ss |
| demod_linearity, over +-6 kHz | at most 5 % | 1.38 % | 1.43 % (ff), no figure at ss | open at ss |
| supply_current, 1.2 V, 27 C | at most 120 uA (goal 100 uA) | 88.9 uA | tt only | met on the schematic |
| fsk2_tt, 2-FSK record at tt | 0 bit errors | no figure (stops at 2.64 ms) | tt only | open |
| buffer_pm, buffer phase margin | at least 60 deg | 93.8 deg | 93.4 deg (ss) | met on the schematic |
| fsk4_sep, model | at least 25 mV | | | open: model not built |
| model_kd_error, model against transistors | at most 10 % | | | open: model not built |
| lim_noise (stretch), input noise at 455 kHz | at most 40 nV/rtHz | 31.0 nV/rtHz | 34.6 nV/rtHz (ff) | met on the schematic |
| sensitivity (stretch) | at most 15 uV rms | | | not built |
| lim_flow_mismatch (own), 20 samples a corner | at most 20 kHz | up to 19.95 kHz, one sample 411 kHz | 411 kHz (tt sample 7) | open |
| buffer_following (own), dout against the filtered pdp | at most 5 mV | 21.3 mV | 21.3 mV (tt, ff), no figure at ss | open, out of reach with the five-transistor OTA |
| extractor_shift (own), strong carrier | at most 30 mV | 3.4 mV | 3.4 mV (ff), no figure at ss | open at ss |
| extractor_margin (own), pair B Vds minus Vdsat | at least 0 mV | 110.8 mV | 31.4 mV (ff), no figure at ss | open at ss |

Block currents at tt with a 1 mV carrier (supply bench): limiter 52.3 uA, driver 14.1 uA, bias with iref 8.8 uA, detector 8.5 uA, filter 2.0 uA. The limiter's per-cell gain at tt is 22.6, 23.0 and 22.7 dB with tail nodes at 0.48, 0.47 and 0.48 V. At tt the detector's centre level is 0.262 V and dout spans 0.137 to 0.361 V over +-10 kHz.

Most open rows share two causes, both described in doc/design_notes.rst: at ss the whole chain's operating point does not converge, and long transients stop with a time step too small at node iref in the reference loop of fmfsk_bias. doc/plots/chain_waveform_tt.png shows the chain at tt (waveform bench).

## Commands

| command | what it does |
|---|---|
| `make` | generates the 2-FSK source card, then runs the typical-corner demonstration (the discriminator curve and the 2-FSK record at tt) and prints their table |
| `make plots` | runs the waveform bench at tt and redraws doc/plots/chain_waveform_tt.png |
| `make test` | the measurement tests (`tclsh tests/run.tcl`), then `signoff run` on each configuration in signoff/ |

`.ci/run` installs the Debian packages the project uses and calls `make test`. Its last line counts the own tests and the sign-off configurations whose verdict is SIGNOFF PASS or SIGNOFF OPEN.

## Tools

| tool | use |
|---|---|
| ngspice 45 with the kit's OSDI models | every simulation |
| signoff | the project's sign-off command. It runs the benches at the corners of signoff/fmfskifstrip.limits.toml and holds every figure to its row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending |
| tclsh 8.6 with tcltest | measurement scripts and their tests |
| IHP SG13G2 kit under $PDK_ROOT | sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim, cparasitic |
| GNU make | build and test entry points |
| gnuplot | the datasheet plots (`make plots`), outside CI |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit for each block, fmfsk_top wires them |
| benches/ | the ngspice testbenches, one for each figure group, with the board parts (termination, tanks, load) in board.inc |
| scripts/ | the measurements that are more than a plain .meas (duty cycle, least-squares slope and residual, bit slicer) and the 2-FSK source generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement scripts, with their inputs in tests/cases/ |
| doc/ | design review table, design notes, bench CPU times, plots, and the records of attempts on rows out of reach |

## Not built yet

Every item below also stands on signoff/pending, with its reason.

| item | reason |
|---|---|
| Verilog-A model (rows fsk4_sep and model_kd_error) | not built yet. The model bench will take its parameters from block simulations at each corner |
| sensitivity record (stretch row) | needs the complex-envelope form of the model, not built yet |
| powerup bench | not built yet. The element's clamps charge the extractor capacitors to within one threshold at power-up |
| layout of the limiter and its analog configuration | not drawn yet, so the limiter rows are judged on the schematic with estimated wire loads |
| planted faults uncrossed_cancel_pair, small_quad_cap, straight_cross_in_layout | not built yet |
| crossings of the corners | only the filter has been run at the crossings |
| logic bench, Icarus reset test, OpenROAD flow, logic fault | the IP has no clocked or digital state, so there is none |
| own script measuring LU.b and the wide-metal spacing | signoff runs the kit's DRC deck, which measures both rules, on the drawn limiter. The layout script is to draw both rules by construction |
