power-up from zero with a weak carrier
* supply and reference ramped together in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
iref vdd iref pwl(0 0 10u 2u)
ciref iref 0 2p

xtop vdd 0 iref inp inn tkp tkn vtk dout fmfsk_top
.include board.inc
.include ../cells/fmfsk_top.sp

* 100 uv peak at the pins
vsig sp sn dc 0 sin(0 200u {carrier})

* KLU in place of the sparse solver. The run starts from zero with uic and
* solves no operating point, and at ss it read the same 177.04 us in less
* time. Decks that start from the whole chain's operating point keep the
* sparse solver, because with KLU that operating point falls back at ss.
.options klu

.save v(xtop.lop)
.control
set wr_singlescale
set wr_vecnames
tran 22n 1050u uic
wrdata powerup_lop v(xtop.lop)
.endc
.end
