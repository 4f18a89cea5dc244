Corner records
==============

These runs are made outside CI, on the schematic of every block with its estimated wire loads. Each was made once with signoff sim on commit 7ae20ac, with no mismatch.

Crossings
---------

`make crossings` runs the shortest bench of each block where process, temperature, supply and passives cross. ss_hot is the ss process at 70 C and 1.14 V with the worst-case passives, ff_low is the ff process at 70 C and 1.14 V with the best-case passives, and tt_wcs and tt_bcs are typical transistors at 27 C and 1.2 V against the worst-case and best-case passives. sf and fs are the skewed processes at 27 C and 1.2 V with typical passives, run on limiter_ac alone.

=================  ========  ========  ========  ========  =========  =========  ========
Corner             lim_gain  fhigh     flow      duty      demod_kd   linearity  buffer_pm
                   (dB)      (MHz)     (kHz)     (%)       (mV/kHz)   (%)        (deg)
=================  ========  ========  ========  ========  =========  =========  ========
ss_hot             68.44     3.41      4.08      50.07     16.29      1.51       94.17
ff_low             61.42     4.43      10.14     49.61     13.28      1.39       93.93
tt_wcs             72.88     3.29      4.51      49.85     16.26      1.51       93.71
tt_bcs             68.69     4.01      6.24      49.78     13.16      1.39       93.71
sf                 70.77     3.62      6.16
fs                 71.27     3.61      4.51
=================  ========  ========  ========  ========  =========  =========  ========

Every block works at every crossing, and every row run there is met. The limiter's gain at ff_low is the lowest of all corners, 61.42 dB against 64.03 dB at ff, because the lower supply takes cascode room from each cell, and it is below the 64 dB that the schematic is to hold at every corner. The drawn limiter gives 64.07 dB at ff in limiter_drawn, the same as the schematic, so the extracted limiter is expected near 61 dB at ff_low, inside lim_gain but without margin. It was not simulated there. This stands on signoff/pending as the item crossings.

Once the models configuration took the drawn limiter, limiter_ac was run again at each crossing on the extracted limiter (signoff sim with the layout of commit 5f37aa9, no mismatch). The other benches of the table were not run again.

=================  ========  ========  ========
Corner             lim_gain  fhigh     flow
                   (dB)      (MHz)     (kHz)
=================  ========  ========  ========
ss_hot             68.42     2.93      3.96
ff_low             61.33     3.82      9.76
tt_wcs             72.88     2.84      4.35
tt_bcs             68.65     3.50      6.01
sf                 70.76     3.13      5.93
fs                 71.26     3.13      4.36
=================  ========  ========  ========

The extracted limiter meets lim_gain, lim_fhigh and lim_flow at every crossing. Its gain at ff_low is 61.33 dB, 0.09 dB below the schematic's, so the crossing keeps 1.33 dB to the specification's 60 dB and stays below the project's 64 dB.

On the revised gain cell and the redrawn limiter the same crossings were run again with limiter_ac and buffer_loop (signoff sim of the crossings configuration, no mismatch, on commit 5961c15). That commit's circuit differs from the signed-off one only in the length of the start source xst, which sets no operating point, because the start node rests at vdd at DC. duty was not run there, since its row has mismatch samples only and signoff sim with no samples leaves it out.

=================  ========  ========  ========  =========
Corner             lim_gain  fhigh     flow      buffer_pm
                   (dB)      (MHz)     (kHz)     (deg)
=================  ========  ========  ========  =========
ss_hot             68.86     2.70      3.43      94.17
ff_low             64.13     3.37      10.64     93.93
tt_wcs             73.49     2.63      4.52      93.71
tt_bcs             68.94     3.25      5.08      93.71
sf                 71.17     2.90      6.74
fs                 71.81     2.90      3.35
=================  ========  ========  ========  =========

The revised limiter meets lim_gain, lim_fhigh and lim_flow at every crossing, and ff_low now gives 64.13 dB, at the project's 64 dB.

Extractor settling
------------------

`make extractor-settling` runs extractor_long: the limiter and the driver under a 100 mV peak carrier for 2 ms from the operating point. Each stored level is compared with the mean of its input over two windows of 91 periods (1.6 to 1.8 ms and 1.8 to 2.0 ms). The settled shift is the largest difference in the second window, and the drift is the largest change of any difference between the windows.

======  ===================  ==========  ============
Corner  Settled shift (mV)   Drift (uV)  CPU time (s)
======  ===================  ==========  ============
tt      1.05                 3.3         846
ss      0.91                 1.2         901
ff      0.65                 2.6         821
======  ===================  ==========  ============

The stored levels have settled within 1.1 mV of their inputs at every corner, well inside the 30 mV of extractor_shift. The 120 us extractor bench in CI reads 8.9, 21.7 and 1.5 mV at tt, ss and ff, more than the settled shift at every corner.

On the revised gain cell and the redrawn limiter the same bench was run again (signoff sim of extractor_long at tt, ss and ff on commit 5961c15, whose circuit differs from the signed-off one only in the start source's length, which is idle once the start node has reached vdd). The largest settled shift is 3.84, 4.05 and 1.60 mV and the drift between the two windows 6.6, 125.4 and 3.8 uV at tt, ss and ff, so the stored levels settle within 4.1 mV of their inputs at every corner, inside the 30 mV of extractor_shift. The ss drift is larger because the extractors there are slowest. The CPU times were not recorded, since five other runs shared the machine.
