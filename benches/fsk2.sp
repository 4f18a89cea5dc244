2-fsk record at 3.2 kb/s, +-10 khz, 100 uv peak
.include chain.inc
.include ../cells/fmfsk_top.sp
.include fsk2_source.inc

.save v(dout)
.control
set wr_singlescale
set wr_vecnames
tran 21.9n 3.25m
wrdata fsk2_dout v(dout)
.endc
.end
