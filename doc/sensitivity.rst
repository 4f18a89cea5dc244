Sensitivity
===========

The sensitivity is the rms input at the pins for 1e-3 bit errors, with 2-FSK at 1.6 kb/s and +-4.8 kHz deviation behind a 15 kHz IF filter. A 10,000-bit record of each level is too long for the passband model, so the sensitivity bench (scripts/sensitivity_bench.tcl, bench sensitivity) runs the same equations in complex-envelope form (model/fmfskifstrip_envelope.va, compiled by `make` with OpenVAF). Every parameter comes from the block simulations of the model bench at the corner being judged (scripts/model_blocks.tcl, see Model parameters), and the limiter's own noise comes from the noise bench's deck, run inside the same bench.

Envelope form
-------------

Each signal is a pair of nodes (in-phase and quadrature) that carries its envelope about the 455 kHz carrier, scaled so that the passband signal is Re{(i + jq) exp(j 2 pi f t)}. The peak of the envelope is the peak of the carrier.

=====================  ================================================================
Module                 Equation
=====================  ================================================================
fmfsk_gain_cell_env    The cell's high-pass and pole act as their complex gain at the carrier. The envelope's amplitude then passes the fundamental of swing times tanh(x over swing) for a sine of that amplitude (16 points over a quarter period), and its phase is kept.
fmfsk_driver_env       The fundamental of lop - lon, a square of plus and minus supply, so the amplitude is 4/pi times supply whatever the input, turned by the phase of the driver's lag at the carrier.
fmfsk_tank_env         The loaded tank (L, R, and the tank, Cq and gate capacitance across it) as a first-order low-pass of bandwidth f0/2Q about its own centre f0, with the gain j 2 pi f0 Cq R at f0. The offset of the carrier from f0 turns the envelope.
fmfsk_detector_env     The mean over one carrier period of the passband detector's output, with the switch on the phase of lop and the tank voltage into swing times tanh(slope times v over swing) (64 points over the half period in which the switch conducts). pdp is fed through the same load as in the passband form.
fmfsk_filter_va        The passband module itself, since its input is already at baseband.
fmfsk_if_filter_env    The IF filter on each rail, a fourth-order Butterworth low-pass of half the 15 kHz bandwidth (an eighth-order band-pass about the carrier).
fmfsk_noise_env        Gaussian samples from a counter hash of a seed, joined by raised-cosine steps. The waveform is a fixed function of time, so a run repeats exactly for its seed whatever steps ngspice takes.
=====================  ================================================================

The envelope records run with the trapezoidal rule, reltol 1e-3 and a maximum step of 2 us, about 90 times the passband model's step. The bench checks the envelope against the passband form on steady 1 mV carriers before any record is run.

==================================  =======  =======  =======  ==========
Check                               tt       ss       ff       Form
==================================  =======  =======  =======  ==========
tank centre (kHz)                   455.158  454.787  455.530  envelope
phase slope (mrad/kHz)              -87.831  -87.975  -87.688  envelope
-2Q/f0 (mrad/kHz)                   -87.886  -88.030  -87.743  envelope
phase slope error (%)               0.063    0.062    0.062    envelope
kd (mV/kHz)                         15.354   16.489   13.976   envelope
kd (mV/kHz)                         15.332   16.386   14.001   passband
kd difference (%)                   0.14     0.63     0.18     both
==================================  =======  =======  =======  ==========

The phase slope is read from two steady carriers 500 Hz either side of the tank's centre, as for the passband form, after 400 us. kd is the least-squares slope of dout over carriers at -6, 0 and +6 kHz, read at 400 us in the envelope and averaged over the last 20 carrier periods of 170 us in the passband model. The envelope's dout sits about 6 mV below the passband model's at every carrier (0.2887 V against 0.2949 V at the centre carrier at tt, hand run of the same carriers). The envelope leaves out the passband detector's finite commutation and the ripple at twice the carrier on pdp, which are the likely cause. The offset moves both bit levels alike.

Noise
-----

Only the signal and the source noise pass the IF filter. The limiter's own noise is added after it, on the pins.

================  ======================================  ==========================  ===================
Source            Density                                 Samples                     Seeds
================  ======================================  ==========================  ===================
source            thermal noise of the 1.5 kohm source    10 us, envelope rails       chunk n: 102 + 4n
                  at the corner's temperature, halved     (IF filter after it)        and 103 + 4n
                  by the termination (2.49 nV/rtHz, tt)
limiter           en_nv_rthz of the noise bench's deck    2 us, envelope rails;       chunk n: 100 + 4n
                  at the corner (31.72 nV/rtHz at tt),    50 ns, real, in the         and 101 + 4n;
                  times the calibrated scale              passband calibration        calibration: 11, 12
================  ======================================  ==========================  ===================

A generator with samples every T seconds and rms s has a density of s squared times T on each side of zero frequency, so a real waveform takes s = en / sqrt(2T) and each envelope rail takes s = en / sqrt(T). The passband's one-sided density is then en in both forms. The noise bench's figure holds the limiter and the on-chip termination, and is taken as white.

Calibration
-----------

The envelope carries the limiter's noise only within about 250 kHz of the carrier, while the passband limiter sees it up to the cells' poles near 6.5 MHz. At weak signals the wideband noise takes over the limiter's zero crossings and the detector's switch, and the envelope's dout noise rises with its own noise bandwidth. In a hand run at 15 uV rms with the calibration pattern it was 35.6, 43.6, 52.8 and 60.5 mV for samples every 2, 1, 0.5 and 0.25 us, against 67.8 mV from the passband model.

The bench therefore scales the envelope's limiter noise against noisy passband runs. Both forms run the same 32-bit pattern at the pins, without the IF filter and the source noise, with and without the limiter noise. The dout noise is the rms difference of the two records after the first bit centre. The envelope runs ten levels from 5 to 113 uV rms, and the level at which its dout noise equals the passband's gives the scale (calibration level over that envelope level). The passband model runs at 30 and 60 uV rms, at a step of a hundredth of the carrier period and reltol 1e-3, and the search takes the scale at any level by interpolation in the logarithms of level and scale, held at the nearer end outside 30 to 60 uV.

====================================  =======  =======  =======
Calibration                           tt       ss       ff
====================================  =======  =======  =======
limiter density (nV/rtHz)             31.72    28.64    34.78
source density (nV/rtHz)              2.49     2.29     2.67
passband dout noise at 30 uV (mV)     41.36    35.27    46.54
noise scale at 30 uV                  2.296    2.212    2.513
envelope dout noise, scaled (mV)      41.50    35.21    46.65
passband dout noise at 60 uV (mV)     13.68    10.51    18.47
noise scale at 60 uV                  1.844    1.724    2.148
envelope dout noise, scaled (mV)      13.30    10.27    18.46
====================================  =======  =======  =======

A scale taken from 32 bits scatters by about a tenth, and it moves the sensitivity by about as much. Hand runs of the same pattern and seeds gave 2.69 at 15 uV and 2.23 at 45 uV at tt, against 2.02 interpolated at 45 uV in the bench. The error count of a level near the limit scatters by about a third, which moves the figure by only a few percent, because the error rate falls about fourfold over the last step of the search.

Record and search
-----------------

The bits come from the linear congruential generator of scripts/sensitivity.tcl with seed 20261, in ten chunks of 1,000 bits, each a run of its own with its own noise seeds and a lead of 272.5 us. Every level runs the same bits and the same noise. dout is sampled at each bit centre plus a delay and compared with a fixed threshold. The delay (0 to 200 us in 5 us steps) is the one at which a noiseless 64-bit record through the IF filter at 45 uV opens its eye widest, and the threshold is the midpoint of its two mean levels. A level passes with at most 10 errors in 10,000 bits, and fails at its 11th error, which ends its record.

The search starts at 45 uV rms and steps by a factor of 1.5 until one level passes and one fails. It then takes the geometric mean of the two until they lie within a factor of 1.12, and sens_uv_rms is the lowest passing level.

Results
-------

The figures come from `signoff sim -j 1 --samples 0 --out build/sens_CORNER signoff/fmfskifstrip.toml sensitivity --corner CORNER` at tt, ss and ff on the scripts of commit 5e5319a (the limiter extracted and the other blocks schematic in the block simulations), with ss and ff running at the same time.

===============================  =======  =======  =======
Figure                           tt       ss       ff
===============================  =======  =======  =======
sample delay (us)                15       15       10
noiseless eye opening (mV)       150.9    162.2    137.3
threshold (V)                    0.2891   0.3171   0.2578
highest failing level (uV rms)   40.66    33.20    55.11
noise scale at that level        2.085    2.133    2.189
sens_uv_rms (uV rms)             45.00    36.74    60.99
noise scale at that level        2.020    2.057    2.148
bench CPU time (s)               664      751      895
===============================  =======  =======  =======

Every level that the search ran is listed below, in the order run.

======  ==========================================================================
Corner  Level (uV rms): errors in bits
======  ==========================================================================
tt      45.00: 9 in 10,000. 30.00: 42 in 1,000. 36.74: 18 in 2,000. 40.66: 11 in 3,000
ss      45.00: 0 in 10,000. 30.00: 13 in 1,000. 36.74: 7 in 10,000. 33.20: 11 in 3,000
ff      45.00: 16 in 1,000. 67.50: 0 in 10,000. 55.11: 13 in 10,000. 60.99: 1 in 10,000
======  ==========================================================================

The CPU time is the user and system time of the whole signoff sim, which includes the block simulations (about 25 s), the three passband calibration records (150 to 200 s of wall time) and 16 to 31 envelope records of 1,000 bits (about 25 s each). It stays well under the fsk2 record's 1,900 s, so sensitivity is a bench of the models configuration and runs at every corner.

The sensitivity misses its 15 uV limit by a factor of 2.4 to 4.1. The limiter's noise over its whole bandwidth sets it (31.7 nV/rtHz over the 3.1 MHz upper corner is about 56 uV rms at tt), not the noise in the IF band, which is 0.3 uV rms from the source. A hand run of the passband model at 45 uV with the calibration pattern gave a dout noise of 24.3 mV at tt against the eye's half opening of 75 mV, in line with the search. The ff result lies just above the highest calibration level, so its scale is the one taken at 60 uV. The row is a stretch row and stays on the pending list with these figures.
