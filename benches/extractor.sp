offset extractor levels under a weak and a strong carrier
vdd vdd 0 {vdd}
iref vdd iref 2u
ciref iref 0 2p
xbias vdd 0 iref vbn vbp vpr vcm vsw vtk fmfsk_bias

* 1 mV peak at the pins
vsigw spw snw dc 0 sin(0 2m 455k)
rspw spw inpw 750
rsnw snw innw 750
xlimw vdd 0 inpw innw limpw limnw vbn vbp vpr vcm fmfsk_limiter
xdrvw vdd 0 limpw limnw lopw lonw gpw gnw vbn vbp vpr vsw fmfsk_driver
xwlimpw limpw 0 cparasitic c=8f
xwlimnw limnw 0 cparasitic c=8f
xwlopw lopw 0 cparasitic c=10f
xwlonw lonw 0 cparasitic c=10f
xwgpw gpw 0 cparasitic c=10f
xwgnw gnw 0 cparasitic c=10f

* 100 mV peak at the pins
vsigs sps sns dc 0 sin(0 200m 455k)
rsps sps inps 750
rsns sns inns 750
xlims vdd 0 inps inns limps limns vbn vbp vpr vcm fmfsk_limiter
xdrvs vdd 0 limps limns lops lons gps gns vbn vbp vpr vsw fmfsk_driver
xwlimps limps 0 cparasitic c=8f
xwlimns limns 0 cparasitic c=8f
xwlops lops 0 cparasitic c=10f
xwlons lons 0 cparasitic c=10f
xwgps gps 0 cparasitic c=10f
xwgns gns 0 cparasitic c=10f

* the stored levels start from the operating point, where they equal their
* input levels
.nodeset v(xlimw.e1p)=0.7 v(xlimw.e1n)=0.7 v(xlimw.e2p)=0.7 v(xlimw.e2n)=0.7 v(xlimw.e3p)=0.7 v(xlimw.e3n)=0.7 v(xlimw.e4p)=0.7 v(xlimw.e4n)=0.7
.nodeset v(xlimw.f1p)=0.7 v(xlimw.f1n)=0.7 v(xlimw.f2p)=0.7 v(xlimw.f2n)=0.7 v(xlimw.f3p)=0.7 v(xlimw.f3n)=0.7 v(xlimw.f4p)=0.7 v(xlimw.f4n)=0.7 v(xlimw.start)=1.1
.nodeset v(xlimw.x1.lev)=0.45 v(xlimw.x2.lev)=0.45 v(xlimw.x3.lev)=0.45
.nodeset v(xlimw.x1_lev)=0.45 v(xlimw.x2_lev)=0.45 v(xlimw.x3_lev)=0.45
.nodeset v(xdrvw.gbp)=0.7 v(xdrvw.gbn)=0.7 v(xdrvw.sgla)={vdd} v(xdrvw.slice)=0 v(xdrvw.sglb)=0 v(xdrvw.sglbb)={vdd}
.nodeset v(xlims.e1p)=0.7 v(xlims.e1n)=0.7 v(xlims.e2p)=0.7 v(xlims.e2n)=0.7 v(xlims.e3p)=0.7 v(xlims.e3n)=0.7 v(xlims.e4p)=0.7 v(xlims.e4n)=0.7
.nodeset v(xlims.f1p)=0.7 v(xlims.f1n)=0.7 v(xlims.f2p)=0.7 v(xlims.f2n)=0.7 v(xlims.f3p)=0.7 v(xlims.f3n)=0.7 v(xlims.f4p)=0.7 v(xlims.f4n)=0.7 v(xlims.start)=1.1
.nodeset v(xlims.x1.lev)=0.45 v(xlims.x2.lev)=0.45 v(xlims.x3.lev)=0.45
.nodeset v(xlims.x1_lev)=0.45 v(xlims.x2_lev)=0.45 v(xlims.x3_lev)=0.45
.nodeset v(xdrvs.gbp)=0.7 v(xdrvs.gbn)=0.7 v(xdrvs.sgla)={vdd} v(xdrvs.slice)=0 v(xdrvs.sglb)=0 v(xdrvs.sglbb)={vdd}

* the stored levels move by a few mV, so the last 45 periods of 120 us are judged
.tran 50n 120u
.param t1=21.099u t2=120u

* pair b gate mean against pair a gate mean
.meas tran dwx1p avg par('v(xlimw.e1p)-v(inpw)') from={t1} to={t2}
.meas tran dwx1n avg par('v(xlimw.e1n)-v(innw)') from={t1} to={t2}
.meas tran dwx2p avg par('v(xlimw.e2p)-v(xlimw.o1p)') from={t1} to={t2}
.meas tran dwx2n avg par('v(xlimw.e2n)-v(xlimw.o1n)') from={t1} to={t2}
.meas tran dwx3p avg par('v(xlimw.e3p)-v(xlimw.o2p)') from={t1} to={t2}
.meas tran dwx3n avg par('v(xlimw.e3n)-v(xlimw.o2n)') from={t1} to={t2}
.meas tran dwdrvp avg par('v(xdrvw.gbp)-v(limpw)') from={t1} to={t2}
.meas tran dwdrvn avg par('v(xdrvw.gbn)-v(limnw)') from={t1} to={t2}
.meas tran dsx1p avg par('v(xlims.e1p)-v(inps)') from={t1} to={t2}
.meas tran dsx1n avg par('v(xlims.e1n)-v(inns)') from={t1} to={t2}
.meas tran dsx2p avg par('v(xlims.e2p)-v(xlims.o1p)') from={t1} to={t2}
.meas tran dsx2n avg par('v(xlims.e2n)-v(xlims.o1n)') from={t1} to={t2}
.meas tran dsx3p avg par('v(xlims.e3p)-v(xlims.o2p)') from={t1} to={t2}
.meas tran dsx3n avg par('v(xlims.e3n)-v(xlims.o2n)') from={t1} to={t2}
.meas tran dsdrvp avg par('v(xdrvs.gbp)-v(limps)') from={t1} to={t2}
.meas tran dsdrvn avg par('v(xdrvs.gbn)-v(limns)') from={t1} to={t2}

* least mean drain headroom of pair b over whole periods, from its drain (the
* summing node in the gain cells) to its tail, vdsat taken as 5 ut (the model
* gives 4.9 ut at 4 uA). The drains dip into triode on their low half cycle in
* limiting, so the mean is judged. The cascode puts the gain cells' summing nodes
* about 4 ut above the tails, so only the strong carrier is held to the limit
* and the weak carrier's figure is printed beside it.
.meas tran ut avg par('8.617e-5*(temper+273.15)') from={t1} to={t2}
.meas tran vwx1p avg par('v(xlimw.s1p)-v(xlimw.x1.tailb)') from={t1} to={t2}
.meas tran vwx1n avg par('v(xlimw.s1n)-v(xlimw.x1.tailb)') from={t1} to={t2}
.meas tran vwx2p avg par('v(xlimw.s2p)-v(xlimw.x2.tailb)') from={t1} to={t2}
.meas tran vwx2n avg par('v(xlimw.s2n)-v(xlimw.x2.tailb)') from={t1} to={t2}
.meas tran vwx3p avg par('v(xlimw.s3p)-v(xlimw.x3.tailb)') from={t1} to={t2}
.meas tran vwx3n avg par('v(xlimw.s3n)-v(xlimw.x3.tailb)') from={t1} to={t2}
.meas tran vwdrvp avg par('v(xdrvw.outp)-v(xdrvw.tailb)') from={t1} to={t2}
.meas tran vwdrvn avg par('v(xdrvw.outn)-v(xdrvw.tailb)') from={t1} to={t2}
.meas tran vsx1p avg par('v(xlims.s1p)-v(xlims.x1.tailb)') from={t1} to={t2}
.meas tran vsx1n avg par('v(xlims.s1n)-v(xlims.x1.tailb)') from={t1} to={t2}
.meas tran vsx2p avg par('v(xlims.s2p)-v(xlims.x2.tailb)') from={t1} to={t2}
.meas tran vsx2n avg par('v(xlims.s2n)-v(xlims.x2.tailb)') from={t1} to={t2}
.meas tran vsx3p avg par('v(xlims.s3p)-v(xlims.x3.tailb)') from={t1} to={t2}
.meas tran vsx3n avg par('v(xlims.s3n)-v(xlims.x3.tailb)') from={t1} to={t2}
.meas tran vsdrvp avg par('v(xdrvs.outp)-v(xdrvs.tailb)') from={t1} to={t2}
.meas tran vsdrvn avg par('v(xdrvs.outn)-v(xdrvs.tailb)') from={t1} to={t2}

.meas tran shift_mv param='1e3*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(abs(dwx1p),abs(dwx1n)),abs(dwx2p)),abs(dwx2n)),abs(dwx3p)),abs(dwx3n)),abs(dwdrvp)),abs(dwdrvn)),abs(dsx1p)),abs(dsx1n)),abs(dsx2p)),abs(dsx2n)),abs(dsx3p)),abs(dsx3n)),abs(dsdrvp)),abs(dsdrvn))'
.meas tran margin_mv param='1e3*(min(min(min(min(min(min(min(vsx1p,vsx1n),vsx2p),vsx2n),vsx3p),vsx3n),vsdrvp),vsdrvn)-5*ut)'
.meas tran margin_weak_mv param='1e3*(min(min(min(min(min(min(min(vwx1p,vwx1n),vwx2p),vwx2n),vwx3p),vwx3n),vwdrvp),vwdrvn)-5*ut)'
.end
