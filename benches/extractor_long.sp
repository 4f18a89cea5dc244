offset extractor levels under a strong carrier until they settle
vdd vdd 0 {vdd}
iref vdd iref 2u
ciref iref 0 2p
xbias vdd 0 iref vbn vbp vpr vcm vsw vtk fmfsk_bias

* 100 mV peak at the pins, switched on at the operating point
vsig sp sn dc 0 sin(0 200m 455k)
rsp sp inp 750
rsn sn inn 750
xlim vdd 0 inp inn limp limn vbn vbp vpr vcm fmfsk_limiter
xdrv vdd 0 limp limn lop lon gp gn vbn vbp vpr vsw fmfsk_driver
xwlimp limp 0 cparasitic c=8f
xwlimn limn 0 cparasitic c=8f
xwlop lop 0 cparasitic c=10f
xwlon lon 0 cparasitic c=10f
xwgp gp 0 cparasitic c=10f
xwgn gn 0 cparasitic c=10f

* stored levels and level loops start near their levels
.nodeset v(xlim.e1p)=0.7 v(xlim.e1n)=0.7 v(xlim.e2p)=0.7 v(xlim.e2n)=0.7 v(xlim.e3p)=0.7 v(xlim.e3n)=0.7 v(xlim.e4p)=0.7 v(xlim.e4n)=0.7
.nodeset v(xlim.f1p)=0.7 v(xlim.f1n)=0.7 v(xlim.f2p)=0.7 v(xlim.f2n)=0.7 v(xlim.f3p)=0.7 v(xlim.f3n)=0.7 v(xlim.f4p)=0.7 v(xlim.f4n)=0.7 v(xlim.start)=1.1
.nodeset v(xlim.x1.lev)=0.45 v(xlim.x2.lev)=0.45 v(xlim.x3.lev)=0.45
.nodeset v(xlim.x1_lev)=0.45 v(xlim.x2_lev)=0.45 v(xlim.x3_lev)=0.45
.nodeset v(xdrv.gbp)=0.7 v(xdrv.gbn)=0.7

.tran 50n 2m
.save v(inp) v(inn) v(xlim.o1p) v(xlim.o1n) v(xlim.o2p) v(xlim.o2n) v(limp) v(limn)
.save v(xlim.e1p) v(xlim.e1n) v(xlim.e2p) v(xlim.e2n) v(xlim.e3p) v(xlim.e3n) v(xdrv.gbp) v(xdrv.gbn)

* stored level against the mean of its input, over two windows of 91 periods
.param ta=1.6m tb=1.8m tc=2m
.meas tran ax1p avg par('v(xlim.e1p)-v(inp)') from={ta} to={tb}
.meas tran ax1n avg par('v(xlim.e1n)-v(inn)') from={ta} to={tb}
.meas tran ax2p avg par('v(xlim.e2p)-v(xlim.o1p)') from={ta} to={tb}
.meas tran ax2n avg par('v(xlim.e2n)-v(xlim.o1n)') from={ta} to={tb}
.meas tran ax3p avg par('v(xlim.e3p)-v(xlim.o2p)') from={ta} to={tb}
.meas tran ax3n avg par('v(xlim.e3n)-v(xlim.o2n)') from={ta} to={tb}
.meas tran adrvp avg par('v(xdrv.gbp)-v(limp)') from={ta} to={tb}
.meas tran adrvn avg par('v(xdrv.gbn)-v(limn)') from={ta} to={tb}
.meas tran bx1p avg par('v(xlim.e1p)-v(inp)') from={tb} to={tc}
.meas tran bx1n avg par('v(xlim.e1n)-v(inn)') from={tb} to={tc}
.meas tran bx2p avg par('v(xlim.e2p)-v(xlim.o1p)') from={tb} to={tc}
.meas tran bx2n avg par('v(xlim.e2n)-v(xlim.o1n)') from={tb} to={tc}
.meas tran bx3p avg par('v(xlim.e3p)-v(xlim.o2p)') from={tb} to={tc}
.meas tran bx3n avg par('v(xlim.e3n)-v(xlim.o2n)') from={tb} to={tc}
.meas tran bdrvp avg par('v(xdrv.gbp)-v(limp)') from={tb} to={tc}
.meas tran bdrvn avg par('v(xdrv.gbn)-v(limn)') from={tb} to={tc}

.meas tran settled_shift_mv param='1e3*max(max(max(max(max(max(max(abs(bx1p),abs(bx1n)),abs(bx2p)),abs(bx2n)),abs(bx3p)),abs(bx3n)),abs(bdrvp)),abs(bdrvn))'
.meas tran drift_mv param='1e3*max(max(max(max(max(max(max(abs(bx1p-ax1p),abs(bx1n-ax1n)),abs(bx2p-ax2p)),abs(bx2n-ax2n)),abs(bx3p-ax3p)),abs(bx3n-ax3n)),abs(bdrvp-adrvp)),abs(bdrvn-adrvn))'
.end
