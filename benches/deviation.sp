buffer following at the widest deviation
.include chain.inc
.include ../cells/fmfsk_top.sp

.param offset=0
vsig sp sn dc 0 sin(0 2m {carrier + offset})

* dout is averaged over whole carrier periods from 150 us. Records cut at
* 200 us read within 0.1 mV of the same records at 250 us.
.save v(dout) v(xtop.xfilt.lp)
.control
set wr_singlescale
set wr_vecnames
foreach hz -10000 10000
  alterparam offset=$hz
  reset
  tran 22n 200u
  wrdata carrier_$hz v(dout) v(xtop.xfilt.lp)
end
.endc
.end
