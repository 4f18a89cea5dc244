.subckt fmfsk_bias vdd vss iref vbn vbp vpr vcm vsw vtk

* reference mirrors
xmref iref iref vss vss sg13_lv_nmos w=4u l=1u ng=2  ; two bias units at 2 uA
xrbn iref vbn vss rppd w=0.5u l=20u  ; 10 kohm, isolates the reference from sink gate kicks
xmbp vbp vbn vss vss sg13_lv_nmos w=2u l=1u  ; one unit, 1 uA into the pmos diode
xmpd vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u  ; pmos bias unit

* input level, half gain cell at 1:4
xrcm vdd vcm vss rppd w=0.5u l=1150u  ; four loads, plus the cross pair's 0.25 uA drop
xmca vcm vcm tca vss sg13_lv_nmos w=5u l=1u  ; quarter of pair a
xmcb vcm vcm tcb vss sg13_lv_nmos w=10u l=8u  ; quarter of pair b
xmta tca vbn vss vss sg13_lv_nmos w=2u l=1u  ; quarter of one tail
xmtb tcb vbn vss vss sg13_lv_nmos w=2u l=1u  ; quarter of one tail
xmbl vcm vbp vdd vdd sg13_lv_pmos w=4u l=2u  ; quarter of one bleed source
xccm vcm vss cap_cmim w=40u l=40u  ; 2.5 pF, holds vcm under the input common mode

* pseudo-resistor bias
* vpr is the diode that carries the follower current at which an nmos follower's
* VGS equals the VSG of a pmos like the element's at 1/192 of this leg, so the
* element's resistance follows UT and iref rather than |Vtp| - Vtn.
xmps prs vbp vdd vdd sg13_lv_pmos w=4u l=2u  ; one pmos unit, 1 uA
xmpr vss vpr prs prs sg13_lv_pmos w=96u l=4u ng=192  ; 192 fingers of the element's device
xmfr vdd prs vpr vss sg13_lv_nmos w=0.3u l=20u  ; same as the element's follower
xmpd2 vpr vpr vss vss sg13_lv_nmos w=0.5u l=4u  ; same as the element's sink

* detector references
xdetref vdd vss vbn vbp vsw vtk fmfsk_det_ref
xcsw vsw vdd cap_cmim w=20u l=20u  ; 0.6 pF, vsw is referred to vdd
xctk vtk vss cap_cmim w=40u l=40u  ; 2.5 pF

.ends fmfsk_bias
