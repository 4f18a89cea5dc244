discriminator curve from five steady carriers
.include chain.inc
.include ../cells/fmfsk_top.sp

* 1 mv peak at the pins
.param offset=0
vsig sp sn dc 0 sin(0 2m {carrier + offset})

* ngspice's step control at trtol 70, ten times its default: the step may
* carry ten times the estimated truncation error, as reltol 1e-3 would allow,
* while each Newton solve and the operating point keep the configuration's
* reltol 1e-4. It takes half the time points (Bench CPU times).
.options trtol=70

* dout is averaged over whole carrier periods from 150 us. Records cut at
* 200 us read within 0.1 mV of the same records at 250 us.
.save v(dout) v(xtop.pdp)
.control
set wr_singlescale
set wr_vecnames
foreach hz -6000 -3000 0 3000 6000
  alterparam offset=$hz
  reset
  tran 22n 200u
  wrdata carrier_$hz v(dout) v(xtop.pdp)
end
.endc
.end
