limiter input noise at 455 kHz
vdd vdd 0 {vdd}
iref vdd iref 2u
ciref iref 0 2p
xbias vdd 0 iref vbn vbp vpr vcm vsw vtk fmfsk_bias
xlim vdd 0 inp inn limp limn vbn vbp vpr vcm fmfsk_limiter
xdrv vdd 0 limp limn lop lon gp gn vbn vbp vpr vsw fmfsk_driver
xwlimp limp 0 cparasitic c=8f
xwlimn limn 0 cparasitic c=8f

* the source resistors are noiseless, so the figure holds the termination and the limiter only
vsig sp sn dc 0 ac 1
rsp sp inp 750 noisy=0
rsn sn inn 750 noisy=0

* this ngspice has no noise analysis under klu, so the sparse solver is used here
.options sparse

* the extractor nodes sit on 10 pF behind some 10 Mohm and the driver's inverters
* have no preferred state, so newton needs a start. The cell output level stays
* near 0.7 V at every corner, and a start from vdd - 0.56 V failed at ss.
.nodeset v(xlim.e1p)=0.7 v(xlim.e1n)=0.7 v(xlim.e2p)=0.7 v(xlim.e2n)=0.7 v(xlim.e3p)=0.7 v(xlim.e3n)=0.7 v(xlim.e4p)=0.7 v(xlim.e4n)=0.7
.nodeset v(xlim.f1p)=0.7 v(xlim.f1n)=0.7 v(xlim.f2p)=0.7 v(xlim.f2n)=0.7 v(xlim.f3p)=0.7 v(xlim.f3n)=0.7 v(xlim.f4p)=0.7 v(xlim.f4n)=0.7 v(xlim.start)=1.1
.nodeset v(xlim.x1.lev)=0.45 v(xlim.x2.lev)=0.45 v(xlim.x3.lev)=0.45
.nodeset v(xlim.x1_lev)=0.45 v(xlim.x2_lev)=0.45 v(xlim.x3_lev)=0.45
.nodeset v(xdrv.gbp)=0.7 v(xdrv.gbn)=0.7
.nodeset v(xdrv.sgla)={vdd} v(xdrv.slice)=0 v(xdrv.sglb)=0 v(xdrv.sglbb)={vdd} v(lop)={vdd} v(lon)=0 v(gp)={vdd}

.control
ac lin 1 455k 455k
let gain = mag((v(limp) - v(limn)) / (v(inp) - v(inn)))
noise v(limp,limn) vsig lin 1 455k 455k
setplot noise1
let en_nv_rthz = 1e9 * onoise_spectrum / ac1.gain
echo "en_nv_rthz = $&en_nv_rthz"
.endc
.end
