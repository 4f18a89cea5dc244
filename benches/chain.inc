* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 2u

xtop vdd 0 iref inp inn tkp tkn vtk dout fmfsk_top
.include board.inc
