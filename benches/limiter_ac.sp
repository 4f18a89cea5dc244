limiter small-signal gain and band edges
vdd vdd 0 {vdd}
iref vdd iref 2u
ciref iref 0 2p
xbias vdd 0 iref vbn vbp vpr vcm vsw vtk fmfsk_bias
vlim vdd vddlim 0
xlim vddlim 0 inp inn limp limn vbn vbp vpr vcm fmfsk_limiter
xwlimp limp 0 cparasitic c=8f
xwlimn limn 0 cparasitic c=8f

xdrv vdd 0 limp limn lop lon gp gn vbn vbp vpr vsw fmfsk_driver

* floating source of 1.5 kohm
vsig sp sn dc 0 ac 1
rsp sp inp 750
rsn sn inn 750

* the extractor nodes sit on 4 pF behind some 10 Mohm and the driver's inverters
* have no preferred state, so newton needs a start. The cell output level stays
* near 0.7 V at every corner, and a start from vdd - 0.56 V failed at ss.
.nodeset v(xlim.x1.extp)=0.7 v(xlim.x1.extn)=0.7 v(xlim.x2.extp)=0.7 v(xlim.x2.extn)=0.7
.nodeset v(xlim.x3.extp)=0.7 v(xlim.x3.extn)=0.7 v(xdrv.gbp)=0.7 v(xdrv.gbn)=0.7
.nodeset v(xdrv.sgla)={vdd} v(xdrv.slice)=0 v(xdrv.sglb)=0 v(xdrv.sglbb)={vdd} v(lop)={vdd} v(lon)=0 v(gp)={vdd}

.control
op
let limiter_ua = 1e6 * i(vlim)
echo "limiter_ua = $&limiter_ua"

* levels of each cell
let cell1_tail_v = v(xlim.x1.taila)
let cell1_sum_v = (v(xlim.x1.sump) + v(xlim.x1.sumn)) / 2
let cell1_out_v = (v(xlim.o1p) + v(xlim.o1n)) / 2
let cell1_vds_a_v = cell1_sum_v - cell1_tail_v
let cell1_vds_c_v = cell1_out_v - cell1_sum_v
let cell1_vds_b_v = cell1_sum_v - v(xlim.x1.tailb)
echo "cell1_tail_v = $&cell1_tail_v"
echo "cell1_sum_v = $&cell1_sum_v"
echo "cell1_out_v = $&cell1_out_v"
echo "cell1_vds_a_v = $&cell1_vds_a_v"
echo "cell1_vds_c_v = $&cell1_vds_c_v"
echo "cell1_vds_b_v = $&cell1_vds_b_v"

let cell2_tail_v = v(xlim.x2.taila)
let cell2_sum_v = (v(xlim.x2.sump) + v(xlim.x2.sumn)) / 2
let cell2_out_v = (v(xlim.o2p) + v(xlim.o2n)) / 2
let cell2_vds_a_v = cell2_sum_v - cell2_tail_v
let cell2_vds_c_v = cell2_out_v - cell2_sum_v
let cell2_vds_b_v = cell2_sum_v - v(xlim.x2.tailb)
echo "cell2_tail_v = $&cell2_tail_v"
echo "cell2_sum_v = $&cell2_sum_v"
echo "cell2_out_v = $&cell2_out_v"
echo "cell2_vds_a_v = $&cell2_vds_a_v"
echo "cell2_vds_c_v = $&cell2_vds_c_v"
echo "cell2_vds_b_v = $&cell2_vds_b_v"

let cell3_tail_v = v(xlim.x3.taila)
let cell3_sum_v = (v(xlim.x3.sump) + v(xlim.x3.sumn)) / 2
let cell3_out_v = (v(limp) + v(limn)) / 2
let cell3_vds_a_v = cell3_sum_v - cell3_tail_v
let cell3_vds_c_v = cell3_out_v - cell3_sum_v
let cell3_vds_b_v = cell3_sum_v - v(xlim.x3.tailb)
echo "cell3_tail_v = $&cell3_tail_v"
echo "cell3_sum_v = $&cell3_sum_v"
echo "cell3_out_v = $&cell3_out_v"
echo "cell3_vds_a_v = $&cell3_vds_a_v"
echo "cell3_vds_c_v = $&cell3_vds_c_v"
echo "cell3_vds_b_v = $&cell3_vds_b_v"

ac dec 50 100 100meg
let pin = v(inp) - v(inn)
let total = db((v(limp) - v(limn)) / pin)
let stage1 = db((v(xlim.o1p) - v(xlim.o1n)) / pin)
let stage2 = db((v(xlim.o2p) - v(xlim.o2n)) / (v(xlim.o1p) - v(xlim.o1n)))
let stage3 = db((v(limp) - v(limn)) / (v(xlim.o2p) - v(xlim.o2n)))
meas ac gain_db find total at=455k
meas ac cell1_gain_db find stage1 at=455k
meas ac cell2_gain_db find stage2 at=455k
meas ac cell3_gain_db find stage3 at=455k
let edge = gain_db - 3
let edge1 = cell1_gain_db - 3
let edge2 = cell2_gain_db - 3
let edge3 = cell3_gain_db - 3
meas ac fhigh when total=edge fall=last
meas ac flow when total=edge rise=1
meas ac pole1 when stage1=edge1 fall=last
meas ac pole2 when stage2=edge2 fall=last
meas ac pole3 when stage3=edge3 fall=last
let fhigh_mhz = fhigh / 1e6
let flow_khz = flow / 1e3
let cell1_pole_mhz = pole1 / 1e6
let cell2_pole_mhz = pole2 / 1e6
let cell3_pole_mhz = pole3 / 1e6
echo "fhigh_mhz = $&fhigh_mhz"
echo "flow_khz = $&flow_khz"
echo "cell1_pole_mhz = $&cell1_pole_mhz"
echo "cell2_pole_mhz = $&cell2_pole_mhz"
echo "cell3_pole_mhz = $&cell3_pole_mhz"

* response for the datasheet plot
let phase_deg = 180 / pi * cph((v(limp) - v(limn)) / pin)
set wr_singlescale
set wr_vecnames
wrdata limiter_response total phase_deg
.endc
.end
