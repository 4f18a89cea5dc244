drawn limiter gain at 455 kHz
.include ../cells/fmfsk_det_ref.sp
.include ../cells/fmfsk_vcm_ref.sp
.include ../cells/fmfsk_bias.sp
.include ../cells/fmfsk_pseudo_res.sp
.include ../cells/fmfsk_driver.sp

vdd vdd 0 {vdd}
iref vdd iref 2u
ciref iref 0 2p
xbias vdd 0 iref vbn vbp vpr vcm vsw vtk fmfsk_bias
xlim vdd 0 inp inn limp limn vbn vbp vpr vcm fmfsk_limiter
xwlimp limp 0 cparasitic c=8f
xwlimn limn 0 cparasitic c=8f

xdrv vdd 0 limp limn lop lon gp gn vbn vbp vpr vsw fmfsk_driver

* floating source of 1.5 kohm
vsig sp sn dc 0 ac 1
rsp sp inp 750
rsn sn inn 750

.nodeset v(xlim.e1p)=0.7 v(xlim.e1n)=0.7 v(xlim.e2p)=0.7 v(xlim.e2n)=0.7 v(xlim.e3p)=0.7 v(xlim.e3n)=0.7 v(xlim.e4p)=0.7 v(xlim.e4n)=0.7
.nodeset v(xlim.f1p)=0.7 v(xlim.f1n)=0.7 v(xlim.f2p)=0.7 v(xlim.f2n)=0.7 v(xlim.f3p)=0.7 v(xlim.f3n)=0.7 v(xlim.f4p)=0.7 v(xlim.f4n)=0.7 v(xlim.start)=1.1
.nodeset v(xlim.x1.lev)=0.45 v(xlim.x2.lev)=0.45 v(xlim.x3.lev)=0.45
.nodeset v(xlim.x1_lev)=0.45 v(xlim.x2_lev)=0.45 v(xlim.x3_lev)=0.45
.nodeset v(xdrv.gbp)=0.7 v(xdrv.gbn)=0.7
.nodeset v(xdrv.sgla)={vdd} v(xdrv.slice)=0 v(xdrv.sglb)=0 v(xdrv.sglbb)={vdd} v(lop)={vdd} v(lon)=0 v(gp)={vdd}

.control
op
let cell1_out_v = (v(xlim.o1p) + v(xlim.o1n)) / 2
let cell2_out_v = (v(xlim.o2p) + v(xlim.o2n)) / 2
let cell3_out_v = (v(limp) + v(limn)) / 2
echo "cell1_out_v = $&cell1_out_v"
echo "cell2_out_v = $&cell2_out_v"
echo "cell3_out_v = $&cell3_out_v"

ac lin 21 445k 465k
let total = db((v(limp) - v(limn)) / (v(inp) - v(inn)))
meas ac gain_db find total at=455k
.endc
.end
