whole-chain waveforms for the datasheet, 1 mv peak at +3 khz
.include chain.inc
.include ../cells/fmfsk_top.sp

vsig sp sn dc 0 sin(0 2m {carrier + 3k})

.save v(xtop.limp) v(xtop.limn) v(xtop.lop) v(xtop.gp) v(tkp) v(vtk) v(xtop.pdp) v(dout)
.control
set wr_singlescale
set wr_vecnames
tran 22n 80u
wrdata chain_waveform v(xtop.limp) v(xtop.limn) v(xtop.lop) v(xtop.gp) v(tkp) v(vtk) v(xtop.pdp) v(dout)
.endc
.end
