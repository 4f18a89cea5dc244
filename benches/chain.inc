* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 2u
ciref iref 0 2p

xtop vdd 0 iref inp inn tkp tkn vtk dout fmfsk_top
.include board.inc

* extractor levels near the cell input level, so the operating point converges
* The flat extracted limiter names a cell's nodes x1_lev and so on, and ngspice
* ignores a nodeset on a node that the netlist lacks.
.nodeset v(xtop.xlim.e1p)=0.7 v(xtop.xlim.e1n)=0.7 v(xtop.xlim.e2p)=0.7 v(xtop.xlim.e2n)=0.7 v(xtop.xlim.e3p)=0.7 v(xtop.xlim.e3n)=0.7 v(xtop.xlim.e4p)=0.7 v(xtop.xlim.e4n)=0.7
.nodeset v(xtop.xlim.f1p)=0.7 v(xtop.xlim.f1n)=0.7 v(xtop.xlim.f2p)=0.7 v(xtop.xlim.f2n)=0.7 v(xtop.xlim.f3p)=0.7 v(xtop.xlim.f3n)=0.7 v(xtop.xlim.f4p)=0.7 v(xtop.xlim.f4n)=0.7 v(xtop.xlim.start)=1.1
.nodeset v(xtop.xlim.x1.lev)=0.45 v(xtop.xlim.x2.lev)=0.45 v(xtop.xlim.x3.lev)=0.45
.nodeset v(xtop.xlim.x1_lev)=0.45 v(xtop.xlim.x2_lev)=0.45 v(xtop.xlim.x3_lev)=0.45
.nodeset v(xtop.xdrv.gbp)=0.7 v(xtop.xdrv.gbn)=0.7
.nodeset v(xtop.xdrv.sgla)={vdd} v(xtop.xdrv.sglb)=0 v(xtop.xdrv.sglbb)={vdd} v(xtop.lop)={vdd} v(xtop.lon)=0 v(xtop.gp)={vdd}
