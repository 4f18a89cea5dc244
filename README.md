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

RESULTS_TABLE

## Commands

| command | what it does |
|---|---|
| `make` | generates the 2-FSK source card, then runs the typical-corner demonstration (the discriminator curve and the 2-FSK record at tt) and prints their table |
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
