2-fsk record at 3.2 kb/s, +-10 khz, 100 uv peak
.include chain.inc
.include ../cells/fmfsk_top.sp
.include fsk2_source.inc

* reltol 1e-3 and klu override the configuration's options for this tt record
* alone. It then takes half the time points, and no bit-centre sample moves by
* more than 0.7 mv against reltol 1e-4.
.options reltol=1e-3 klu

.save v(dout)
.control
set wr_singlescale
set wr_vecnames
tran 21.9n 3.25m
wrdata fsk2_dout v(dout)
.endc
.end
