duty cycle at lop for a weak carrier on a static offset
.include chain.inc
.include ../cells/fmfsk_top.sp

* 100 uv peak and 20 mv of offset at the pins, twice that at the open source
vsig sp sn dc 40m sin(40m 200u {carrier})

* ngspice's step control at trtol 70, ten times its default: the step may
* carry ten times the estimated truncation error, as reltol 1e-3 would allow,
* while each Newton solve and the operating point keep the configuration's
* reltol 1e-4. It takes half the time points (Bench CPU times).
.options trtol=70

.save v(xtop.lop)
.control
set wr_singlescale
set wr_vecnames
tran 22n 40u
wrdata duty_lop v(xtop.lop)
.endc
.end
