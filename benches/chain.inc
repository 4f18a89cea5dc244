* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 2u
ciref iref 0 2p

xtop vdd 0 iref inp inn tkp tkn vtk dout fmfsk_top
.include board.inc

* extractor levels near the cell input level, so the operating point converges
* The flat extracted limiter names these nodes x1_extp and so on, and ngspice
* ignores a nodeset on a node that the netlist lacks.
.nodeset v(xtop.xlim.x1.extp)=0.7 v(xtop.xlim.x1.extn)=0.7 v(xtop.xlim.x2.extp)=0.7 v(xtop.xlim.x2.extn)=0.7
.nodeset v(xtop.xlim.x3.extp)=0.7 v(xtop.xlim.x3.extn)=0.7
.nodeset v(xtop.xlim.x1_extp)=0.7 v(xtop.xlim.x1_extn)=0.7 v(xtop.xlim.x2_extp)=0.7 v(xtop.xlim.x2_extn)=0.7
.nodeset v(xtop.xlim.x3_extp)=0.7 v(xtop.xlim.x3_extn)=0.7
.nodeset v(xtop.xdrv.gbp)=0.7 v(xtop.xdrv.gbn)=0.7
.nodeset v(xtop.xdrv.sgla)={vdd} v(xtop.xdrv.sglb)=0 v(xtop.xdrv.sglbb)={vdd} v(xtop.lop)={vdd} v(xtop.lon)=0 v(xtop.gp)={vdd}
