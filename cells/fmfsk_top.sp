.subckt fmfsk_top vdd vss iref inp inn tkp tkn vtk dout
xbias vdd vss iref vbn vbp vpr vcm vsw vtk fmfsk_bias
xlim vdd vss inp inn limp limn vbn vbp vpr vcm fmfsk_limiter
xdrv vdd vss limp limn lop lon gp gn vbn vbp vpr vsw fmfsk_driver
xdet vdd vss lop lon gp gn tkp tkn pdp pdn fmfsk_detector
xfilt vdd vss pdp dout vbp fmfsk_filter

* estimated wiring between blocks
xwlimp limp vss cparasitic c=8f
xwlimn limn vss cparasitic c=8f
xwlop lop vss cparasitic c=10f
xwlon lon vss cparasitic c=10f
xwgp gp vss cparasitic c=10f
xwgn gn vss cparasitic c=10f
xwpdp pdp vss cparasitic c=5f
xwdout dout vss cparasitic c=5f
.ends
