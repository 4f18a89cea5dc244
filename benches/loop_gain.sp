loop gains of the second cell's level loop and dc load
vdd vdd 0 {vdd}
iref vdd iref 2u
ciref iref 0 2p
xbias vdd 0 iref vbn vbp vpr vcm vsw vtk fmfsk_bias

* The limiter is wired here from its cells, so that the second cell's loops can
* be broken. It follows the limiter's netlist except at the two breaks.
.include ../cells/fmfsk_gain_cell.sp
.include ../cells/fmfsk_pseudo_res.sp

* input at rest, with the limiter's termination and the source's 1.5 kohm
rtp inp vcm 750
rtn inn vcm 750
rsource inp inn 1.5k

x1 vdd 0 inp inn o1p o1n vbn vbp vpr s1p s1n e1p e1n f1p f1n f2p f2n vdd fmfsk_gain_cell
x2 vdd 0 o1p o1n o2p o2n vbn vbp vpr s2p s2n e2p e2n f2p f2n levp levn vdd fmfsk_gain_cell
x3 vdd 0 o2p o2n limp limn vbn vbp vpr s3p s3n e3p e3n f3p f3n f4p f4n vdd fmfsk_gain_cell
xd2p s1p e2p td2 0 sg13_lv_nmos w=3u l=1u
xd2n s1n e2n td2 0 sg13_lv_nmos w=3u l=1u
xtd2 td2 vbn 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd3p s2p dcp td3 0 sg13_lv_nmos w=3u l=1u
xd3n s2n dcn td3 0 sg13_lv_nmos w=3u l=1u
xtd3 td3 vbn 0 0 sg13_lv_nmos w=4u l=1u ng=2
xd4p s3p e4p td4 0 sg13_lv_nmos w=3u l=1u
xd4n s3n e4n td4 0 sg13_lv_nmos w=3u l=1u
xtd4 td4 vbn 0 0 sg13_lv_nmos w=4u l=1u ng=2
xpr4p limp e4p vdd 0 vpr sk4p f4p fmfsk_pseudo_res
xsk4p sk4p vpr 0 0 sg13_lv_nmos w=0.5u l=4u
xpr4n limn e4n vdd 0 vpr sk4n f4n fmfsk_pseudo_res
xsk4n sk4n vpr 0 0 sg13_lv_nmos w=0.5u l=4u
xce4p1 e4p 0 cap_cmim w=57.7u l=57.7u
xce4p2 e4p 0 cap_cmim w=57.7u l=57.7u
xce4n1 e4n 0 cap_cmim w=57.7u l=57.7u
xce4n2 e4n 0 cap_cmim w=57.7u l=57.7u
xdrv vdd 0 limp limn lop lon gp gn vbn vbp vpr vsw fmfsk_driver
xwlimp limp 0 cparasitic c=8f
xwlimn limn 0 cparasitic c=8f

* breaks
* Each inductor keeps its loop closed at dc and opens it above a fraction of a
* hertz, and each capacitor carries the test signal into the opened side. The
* level loop is driven in common mode at the second cell's level sense, and the
* dc load loop differentially at the gates of the dc load on that cell.
llevp f3p levp 1e9
llevn f3n levn 1e9
clevp levp levtest 1
clevn levn levtest 1
vlev levtest 0 dc 0 ac 1
ldcp e3p dcp 1e9
ldcn e3n dcn 1e9
cdcp dcp dctestp 1
cdcn dcn dctestn 1
vdcp dctestp 0 dc 0 ac 0
vdcn 0 dctestn dc 0 ac 0

.nodeset v(e1p)=0.7 v(e1n)=0.7 v(e2p)=0.7 v(e2n)=0.7 v(e3p)=0.7 v(e3n)=0.7 v(e4p)=0.7 v(e4n)=0.7
.nodeset v(dcp)=0.7 v(dcn)=0.7 v(x1.lev)=0.6 v(x2.lev)=0.6 v(x3.lev)=0.6
.nodeset v(xdrv.gbp)=0.7 v(xdrv.gbn)=0.7
.nodeset v(xdrv.sgla)={vdd} v(xdrv.slice)=0 v(xdrv.sglb)=0 v(xdrv.sglbb)={vdd} v(lop)={vdd} v(lon)=0 v(gp)={vdd}

.control
op

* level loop, common mode
ac dec 40 1 100meg
let level_loop = -((v(f3p) + v(f3n)) / 2) / ((v(levp) + v(levn)) / 2)
let level_db = db(level_loop)
let level_deg = 180 / pi * cph(level_loop)
* a negative feedback loop reads a phase near 0 at low frequency
meas ac level_t0_db find level_db at=100
meas ac level_t0_deg find level_deg at=100
meas ac level_fc when level_db=0 fall=1
meas ac level_phase find level_deg at=level_fc
let level_pm_deg = 180 + level_phase
let level_fc_khz = level_fc / 1e3
echo "level_t0_db = $&level_t0_db"
echo "level_t0_deg = $&level_t0_deg"
echo "level_fc_khz = $&level_fc_khz"
echo "level_pm_deg = $&level_pm_deg"

* dc load loop, differential
alter vlev ac = 0
alter vdcp ac = 0.5
alter vdcn ac = 0.5
ac dec 40 0.1 10meg
let dc_loop = -(v(e3p) - v(e3n)) / (v(dcp) - v(dcn))
let dc_db = db(dc_loop)
let dc_deg = 180 / pi * cph(dc_loop)
meas ac dc_t0_db find dc_db at=1
meas ac dc_t0_deg find dc_deg at=1
meas ac dc_fc when dc_db=0 fall=1
meas ac dc_phase find dc_deg at=dc_fc
let dc_pm_deg = 180 + dc_phase
let dc_fc_khz = dc_fc / 1e3
echo "dc_t0_db = $&dc_t0_db"
echo "dc_t0_deg = $&dc_t0_deg"
echo "dc_fc_khz = $&dc_fc_khz"
echo "dc_pm_deg = $&dc_pm_deg"
.endc
.end
