limiter small-signal gain and band edges
vdd vdd 0 {vdd}
iref vdd iref 2u
ciref iref 0 2p
xbias vdd 0 iref vbn vbp vpr vcm vsw vtk fmfsk_bias
vlim vdd vddlim 0
vcmstep vcmlim vcm 0
xlim vddlim 0 inp inn limp limn vbn vbp vpr vcmlim fmfsk_limiter
xwlimp limp 0 cparasitic c=8f
xwlimn limn 0 cparasitic c=8f

xdrv vdd 0 limp limn lop lon gp gn vbn vbp vpr vsw fmfsk_driver

* floating source of 1.5 kohm
vsig sp sn dc 0 ac 1
rsp sp inp 750
rsn sn inn 750

* The extractor nodes sit on pF behind some 10 Mohm and the driver's inverters
* have no preferred state, so newton needs a start, and a failed one falls back
* to a transient operating point with the extractors uncharged. Each extractor
* starts at its cell's input level, which stays near 0.7 V at every corner (a
* start from vdd - 0.56 V failed at ss), and each level loop at its diode's
* level. The flat extracted limiter names a cell's nodes x1_lev and so on, and
* ngspice ignores a nodeset on a node that the netlist lacks.
.nodeset v(xlim.e1p)=0.7 v(xlim.e1n)=0.7 v(xlim.e2p)=0.7 v(xlim.e2n)=0.7 v(xlim.e3p)=0.7 v(xlim.e3n)=0.7 v(xlim.e4p)=0.7 v(xlim.e4n)=0.7
.nodeset v(xlim.f1p)=0.7 v(xlim.f1n)=0.7 v(xlim.f2p)=0.7 v(xlim.f2n)=0.7 v(xlim.f3p)=0.7 v(xlim.f3n)=0.7 v(xlim.f4p)=0.7 v(xlim.f4n)=0.7 v(xlim.start)=1.1
.nodeset v(xlim.x1.lev)=0.45 v(xlim.x2.lev)=0.45 v(xlim.x3.lev)=0.45
.nodeset v(xlim.x1_lev)=0.45 v(xlim.x2_lev)=0.45 v(xlim.x3_lev)=0.45
.nodeset v(xdrv.gbp)=0.7 v(xdrv.gbn)=0.7
.nodeset v(xdrv.sgla)={vdd} v(xdrv.slice)=0 v(xdrv.sglb)=0 v(xdrv.sglbb)={vdd} v(lop)={vdd} v(lon)=0 v(gp)={vdd}

.control
* nominal levels kept for the common-mode step
let in1_cm = 0
let out1_cm = 0
let out2_cm = 0
let out3_cm = 0

op
let limiter_ua = 1e6 * i(vlim)
echo "limiter_ua = $&limiter_ua"

* levels of each cell
let cell1_tail_v = v(xlim.x1.taila)
let cell1_sum_v = (v(xlim.s1p) + v(xlim.s1n)) / 2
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
let cell2_sum_v = (v(xlim.s2p) + v(xlim.s2n)) / 2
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
let cell3_sum_v = (v(xlim.s3p) + v(xlim.s3n)) / 2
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

* output offset and cascode room of each cell
let cell1_offset_mv = 1e3 * (v(xlim.o1p) - v(xlim.o1n))
let cell2_offset_mv = 1e3 * (v(xlim.o2p) - v(xlim.o2n))
let cell3_offset_mv = 1e3 * (v(limp) - v(limn))
let room1p = v(xlim.o1p) - v(xlim.s1p)
let room1n = v(xlim.o1n) - v(xlim.s1n)
let room2p = v(xlim.o2p) - v(xlim.s2p)
let room2n = v(xlim.o2n) - v(xlim.s2n)
let room3p = v(limp) - v(xlim.s3p)
let room3n = v(limn) - v(xlim.s3n)
let cell1_vds_c_min_v = (room1p + room1n - abs(room1p - room1n)) / 2
let cell2_vds_c_min_v = (room2p + room2n - abs(room2p - room2n)) / 2
let cell3_vds_c_min_v = (room3p + room3n - abs(room3p - room3n)) / 2
let low12 = (cell1_vds_c_min_v + cell2_vds_c_min_v - abs(cell1_vds_c_min_v - cell2_vds_c_min_v)) / 2
let vds_c_min_v = (low12 + cell3_vds_c_min_v - abs(low12 - cell3_vds_c_min_v)) / 2
echo "cell1_offset_mv = $&cell1_offset_mv"
echo "cell2_offset_mv = $&cell2_offset_mv"
echo "cell3_offset_mv = $&cell3_offset_mv"
echo "cell1_vds_c_min_v = $&cell1_vds_c_min_v"
echo "cell2_vds_c_min_v = $&cell2_vds_c_min_v"
echo "cell3_vds_c_min_v = $&cell3_vds_c_min_v"
echo "vds_c_min_v = $&vds_c_min_v"

* common-mode gain of each cell from a 10 mV step on the input level
let const.in1_cm = (v(inp) + v(inn)) / 2
let const.out1_cm = cell1_out_v
let const.out2_cm = cell2_out_v
let const.out3_cm = cell3_out_v
alter vcmstep dc = 10m
op
let cell1_cm_gain = ((v(xlim.o1p) + v(xlim.o1n)) / 2 - out1_cm) / ((v(inp) + v(inn)) / 2 - in1_cm)
let cell2_cm_gain = ((v(xlim.o2p) + v(xlim.o2n)) / 2 - out2_cm) / ((v(xlim.o1p) + v(xlim.o1n)) / 2 - out1_cm)
let cell3_cm_gain = ((v(limp) + v(limn)) / 2 - out3_cm) / ((v(xlim.o2p) + v(xlim.o2n)) / 2 - out2_cm)
echo "cell1_cm_gain = $&cell1_cm_gain"
echo "cell2_cm_gain = $&cell2_cm_gain"
echo "cell3_cm_gain = $&cell3_cm_gain"
alter vcmstep dc = 0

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
