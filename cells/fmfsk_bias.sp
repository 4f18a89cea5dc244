.subckt fmfsk_bias vdd vss iref vbn vbp vpr vcm vsw vtk

* reference mirrors
* These nmos gain 12 % of current from 0.27 V to 0.41 V of drain voltage at tt
* and 18 % at ss. The unit sinks run near the gain cells' tail level, so the
* reference diode is lifted to about the same level by xmrc and closed through
* the follower xmfv instead of a plain gate-drain tie.
xmref refd vbn vss vss sg13_lv_nmos w=4u l=1u ng=2  ; two bias units at 2 uA
xmrc iref iref refd vss sg13_lv_nmos w=10u l=1u ng=2  ; wide diode, holds refd near 0.43 V at tt
xmfv vdd iref vbn vss sg13_lv_nmos w=0.5u l=4u  ; long follower, its VGS sets the lift
xmfs vbn vbn vss vss sg13_lv_nmos w=2u l=1u  ; follower load, one unit
xcref iref vss cap_cmim w=36.5u l=36.5u  ; 2 pF, dominant pole of the reference loop
xmbc vbp iref bpd vss sg13_lv_nmos w=5u l=1u  ; cascode, puts xmbp's drain at the same level
xmbp bpd vbn vss vss sg13_lv_nmos w=2u l=1u  ; one unit, 1 uA into the pmos diode
xmpd vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u  ; pmos bias unit

* input level, half gain cell at 1:4
xrcm vdd vcm vss rppd w=0.5u l=1420u  ; four loads, plus the cross pair's drop
xmca vcm vcm tca vss sg13_lv_nmos w=5u l=1u  ; quarter of pair a
xmcb vcm vcm tcb vss sg13_lv_nmos w=8.5u l=2u  ; quarter of pair b
xmta tca vbn vss vss sg13_lv_nmos w=2u l=1u  ; quarter of one tail
xmtb tcb vbn vss vss sg13_lv_nmos w=2u l=1u  ; quarter of one tail
xmbl vcm vbp vdd vdd sg13_lv_pmos w=6u l=2u  ; quarter of one bleed source
xccm vcm vss cap_cmim w=40u l=40u  ; 2.5 pF, holds vcm under the input common mode

* pseudo-resistor bias
* vpr is the diode that carries the follower current at which an nmos follower's
* VGS equals the VSG of a pmos like the element's at 5 nA, so the element's
* resistance follows UT and iref rather than |Vtp| - Vtn. The replica is kept to
* eight fingers at 42 nA, because a 192-finger replica at 1 uA hangs a large
* well junction on prs, which Newton handles poorly at ss.
xmps prs vbp vdd vdd sg13_lv_pmos w=0.5u l=6u  ; 1/24 of a pmos unit, 42 nA
xmpr vss vpr prs prs sg13_lv_pmos w=4u l=4u ng=8  ; eight fingers of the element's device at 5 nA each
xmfr vdd prs vpr vss sg13_lv_nmos w=0.3u l=20u  ; same as the element's follower
xmpd2 vpr vpr vss vss sg13_lv_nmos w=0.5u l=4u  ; same as the element's sink

* detector references
xdetref vdd vss vbn vbp vsw vtk fmfsk_det_ref
xcsw vsw vdd cap_cmim w=20u l=20u  ; 0.6 pF, vsw is referred to vdd
xctk vtk vss cap_cmim w=40u l=40u  ; 2.5 pF

.ends fmfsk_bias
