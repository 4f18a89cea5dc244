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

The envelope carries the limiter's noise only within about 250 kHz of the carrier, while the passband limiter sees it up to the cells' poles near 6.5 MHz. At weak signals the wideband noise takes over the limiter's zero crossings and the detector's switch, so the passband model's bit levels close in towards each other, while its random noise at dout stays moderate. At 15 uV rms the passband model's mean levels stood 29 mV apart against 151 mV without noise (hand run at tt with the calibration pattern). The envelope's own noise at dout rises with its noise bandwidth, and it closes its levels far less.

The bench therefore scales the envelope's limiter noise against noisy passband runs. Both forms run the same 32-bit pattern at the pins, without the IF filter and the source noise, with the limiter noise alone. The figure matched is the eye quality: the mean of the 1s less the mean of the 0s, over the sum of their standard deviations, taken over every output row from 150 us after each bit's start to its end (95 rows a bit). The envelope runs ten levels from 5 to 113 uV rms, and the level at which its eye quality equals the passband's gives the scale (calibration level over that envelope level). The passband model runs at 20 and 40 uV rms, at a step of a hundredth of the carrier period and reltol 1e-3, and the search takes the scale at any level by interpolation in the logarithms of level and scale, held at the nearer end outside 20 to 40 uV.

====================================  =======  =======  =======
Calibration                           tt       ss       ff
====================================  =======  =======  =======
limiter density (nV/rtHz)             31.72    28.64    34.78
source density (nV/rtHz)              2.49     2.29     2.67
passband eye quality at 20 uV         2.422    3.192    1.837
noise scale at 20 uV                  1.239    1.236    1.248
envelope eye quality, scaled          2.358    3.137    1.793
passband eye quality at 40 uV         5.523    7.008    4.291
noise scale at 40 uV                  1.277    1.300    1.282
envelope eye quality, scaled          5.448    6.954    4.226
====================================  =======  =======  =======

A first version matched the rms difference between the noisy and the noiseless dout. That figure counts the closing of the levels as noise: at 30 uV it read 41 mV for the passband model, which gave no error in 256 bits (hand run at tt, seeds 21 to 24), while the envelope scaled to the same figure gave 84 errors in 2,048 bits and a sensitivity of 45 uV at tt. The eye quality keeps the two apart.

Record and search
-----------------

The bits come from the linear congruential generator of scripts/sensitivity.tcl with seed 20261, in ten chunks of 1,000 bits, each a run of its own with its own noise seeds and a lead of 272.5 us. Every level runs the same bits and the same noise. dout is sampled at each bit centre plus a delay, and each chunk is sliced at the mean of its samples, as in the fsk2 bench, because the noise pulls both levels towards the detector's output for noise alone. The delay (0 to 200 us in 5 us steps) is the one at which a noiseless 64-bit record through the IF filter at 30 uV opens its eye widest. A level passes with at most 10 errors in 10,000 bits, and fails at its 11th error, which ends its record.

The search starts at 30 uV rms. Until one level passes and one fails, it steps from the last level by the resolution, a factor of 1.12, if that level lies near the sensitivity, and by a factor of 1.5 if it lies far from it. A level is near when its error count, projected over 10,000 bits, lies within a factor of ten of the limit of 10 errors, that is 1 to 100 errors; a failing level's count is scaled up from the bits it ran. Once both ends are known, the search takes their geometric mean until they lie within a factor of 1.12, and sens_uv_rms is the lowest passing level. A passing level runs all 10,000 bits, so the small step near the sensitivity spares the passing levels of a wide bracket. The runs of commits 85bf8a6 and a7282a7 below stepped by 1.5 in both cases.

Results
-------

The figures come from `signoff sim -j 1 --samples 0 --out build/sens2_tt signoff/fmfskifstrip.toml sensitivity --corner tt` on commit 85bf8a6, and from the same command at ss and ff (out build/sens3_ss and build/sens3_ff), which ran at the same time. The limiter is extracted and the other blocks are schematic in the block simulations. An earlier ff run on commit fd7d1f5, whose records end 10 us sooner, gave every figure the same.

===============================  =======  =======  =======
Figure                           tt       ss       ff
===============================  =======  =======  =======
sample delay (us)                15       15       10
noiseless eye opening (mV)       150.5    161.9    136.9
highest failing level (uV rms)   27.11    20.00    33.20
sens_uv_rms (uV rms)             30.00    22.13    36.74
noise scale at sens_uv_rms       1.261    1.245    1.278
bench CPU time (s)               649      987      953
===============================  =======  =======  =======

On the revised gain cell the bench was run again in the signoff run of the models configuration on commit a7282a7 (outside CI, extracted limiter). It gives a sensitivity of 27.11, 20.00 and 33.20 uV rms at tt, ss and ff, with the highest failing level at 24.49, 18.07 and 30.00 uV rms and noise scales of 1.252, 1.230 and 1.277. The limiter's noise there is 30.01, 27.08 and 32.19 nV/rtHz, against 31.7 nV/rtHz at tt on the previous cell. The row is still not met.

Every level that the search ran is listed below, in the order run.

======  ==========================================================================
Corner  Level (uV rms): errors in bits
======  ==========================================================================
tt      30.00: 2 in 10,000. 20.00: 13 in 1,000. 24.49: 11 in 2,000. 27.11: 12 in 9,000
ss      30.00: 0 in 10,000. 20.00: 11 in 4,000. 24.49: 4 in 10,000. 22.13: 9 in 10,000
ff      30.00: 12 in 5,000. 45.00: 0 in 10,000. 36.74: 1 in 10,000. 33.20: 12 in 10,000
======  ==========================================================================

On the present search (commit 1f1639c, whose circuit is that of a7282a7) the bench was run by `signoff sim -j 1 --samples 0 --out DIR signoff/fmfskifstrip.toml sensitivity --corner C` at each corner, the three at the same time and outside CI, while two powerup runs shared the host for the first 17 minutes. It gives a sensitivity of 26.79, 20.00 and 33.60 uV rms at tt, ss and ff, with the highest failing level at 23.92, 17.86 and 30.00 uV rms and noise scales of 1.251, 1.230 and 1.278. The levels run were:

======  ==========================================================================
Corner  Level (uV rms): errors in bits
======  ==========================================================================
tt      30.00: 1 in 10,000. 26.79: 6 in 10,000. 23.92: 12 in 8,000
ss      30.00: 0 in 10,000. 20.00: 8 in 10,000. 17.86: 14 in 3,000
ff      30.00: 11 in 7,000. 33.60: 4 in 10,000
======  ==========================================================================

The ss figure is that of the a7282a7 run. At ff the search ran 17 records of 1,000 bits where it ran 37 in the clean-clone .ci/run of commit cb8a27b, and the figure rose from 33.20 to 33.60 uV rms, within the search's resolution. The runs took 3,156, 2,652 and 2,045 s from the first deck to the last log.

The CPU time is the user and system time of the whole signoff sim, which includes the block simulations (about 25 s), the two noisy passband records (150 to 180 s of wall time) and 22 to 35 envelope records of 1,000 bits (about 25 s each). It stays under the fsk2 record's 1,900 s, so sensitivity is a bench of the models configuration and runs at every corner.

The sensitivity misses its 15 uV limit by a factor of 1.5 to 2.4. The limiter's noise over its whole bandwidth sets it (31.7 nV/rtHz over the 3.1 MHz upper corner is about 56 uV rms at tt), not the noise in the IF band, which is 0.3 uV rms from the source. The passband model's own eye quality at tt, 2.42 at 20 uV and 4.06 at 30 uV (the second from a hand run of 256 bits with no error), puts its 1e-3 point between the two, in line with the search. The scale is taken from 32 bits of each form and lies between 1.24 and 1.30 at both levels and every corner. Its scatter from one pattern to another was not measured. The row is a stretch row and stays on the pending list with these figures.
