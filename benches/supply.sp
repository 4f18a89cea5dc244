supply current of each block, idle and with a 1 mv carrier
vdd vdd 0 {vdd}

* one ammeter for each block, iref counted with the bias
vibias vdd vddbias 0
vilim vdd vddlim 0
vidrv vdd vdddrv 0
videt vdd vdddet 0
vifilt vdd vddfilt 0
iref vddbias iref 2u
ciref iref 0 2p

xbias vddbias 0 iref vbn vbp vpr vcm vsw vtk fmfsk_bias
xlim vddlim 0 inp inn limp limn vbn vbp vpr vcm fmfsk_limiter
xdrv vdddrv 0 limp limn lop lon gp gn vbn vbp vpr vsw fmfsk_driver
xdet vdddet 0 lop lon gp gn tkp tkn pdp pdn fmfsk_detector
xfilt vddfilt 0 pdp dout vbp fmfsk_filter
xwlimp limp 0 cparasitic c=8f
xwlimn limn 0 cparasitic c=8f
xwlop lop 0 cparasitic c=10f
xwlon lon 0 cparasitic c=10f
xwgp gp 0 cparasitic c=10f
xwgn gn 0 cparasitic c=10f

.include board.inc

* idle for 60 us, then 1 mv peak at the pins
vsig sp sn dc 0 sin(0 2m {carrier} 60u)

.tran 22n 120u
.meas tran idle_total avg i(vdd) from=38.022u to=60u
.meas tran carrier_total avg i(vdd) from=98.022u to=120u
.meas tran bias_ua avg par('1e6*i(vibias)') from=98.022u to=120u
.meas tran limiter_ua avg par('1e6*i(vilim)') from=98.022u to=120u
.meas tran driver_ua avg par('1e6*i(vidrv)') from=98.022u to=120u
.meas tran detector_ua avg par('1e6*i(videt)') from=98.022u to=120u
.meas tran filter_ua avg par('1e6*i(vifilt)') from=98.022u to=120u
.meas tran idle_ua param='-1e6*idle_total'
.meas tran carrier_ua param='-1e6*carrier_total'
.meas tran idd_ua param='max(idle_ua, carrier_ua)'
.end
