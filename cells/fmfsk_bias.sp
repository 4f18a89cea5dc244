.subckt fmfsk_bias vdd vss iref vbn vbp vpr vcm vsw vtk

* reference mirrors
* The reference is a plain diode, so its drain sits near 0.27 V while the tails
* sit at 0.35 to 0.48 V, and these nmos gain about 8 % per 0.1 V of drain voltage.
* The diode's fingers are widened to put one unit at 1 uA into 0.45 V at tt,
* and the residual that every unit shares is left to the sizing of the blocks.
xmref iref iref vss vss sg13_lv_nmos w=4.4u l=1u ng=2  ; two units, fingers 10 % wide for the drain level
xrvb iref vbn vss rppd w=2u l=2u  ; 290 ohm, the pin and vbn are one net
xcbn vbn vss cap_cmim w=36.5u l=36.5u  ; 2 pF, keeps the carrier that the tails couple into vbn from the other cells
xmbc vbp vcn bpd vss sg13_lv_nmos w=6u l=0.5u  ; open cascode, holds xmbp at the tail level
xmbp bpd vbn vss vss sg13_lv_nmos w=2u l=1u  ; one unit into the pmos diode
xmpd vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u  ; pmos bias unit

* cascode gate
* With a diode stacked on the reference under the pin source, the tt
* discriminator stopped with a time step too small at iref, so the stack has
* its own leg. It is fed from vbn through a pmos mirror of its own rather than
* from vbp, which would close a loop through xmbc.
xmcn pcg vbn vss vss sg13_lv_nmos w=2u l=1u  ; one unit
xmcp pcg pcg vdd vdd sg13_lv_pmos w=4u l=2u  ; pmos diode of the leg
xmcq vcn pcg vdd vdd sg13_lv_pmos w=4u l=2u  ; matches xmcp
xmc2 vcn vcn vst vss sg13_lv_nmos w=0.5u l=2u  ; upper diode, sets the tail level at xmbc's source
xmc1 vst vst vss vss sg13_lv_nmos w=2.2u l=1u  ; lower diode, at the reference's density

* input level
xvcm vdd vss vbn vbp vcm fmfsk_vcm_ref

* pseudo-resistor bias
* The follower's body effect sets the element's VSG, so the replica follower
* must run with its source at the element's gate level. Followers from vcm hold
* gr there without drawing on vcm, iref still sets the replica's VSG through
* xmps, and the follower current is mirrored into the vpr diode.
xmps prs vbp vdd vdd sg13_lv_pmos w=0.5u l=6u  ; 1/24 of a pmos unit, 42 nA
xmpr vss gr prs prs sg13_lv_pmos w=4u l=4u ng=8  ; eight fingers of the element's device at 5 nA each
xmfr fd prs gr vss sg13_lv_nmos w=0.3u l=20u  ; same as the element's follower
xmlv vdd vcm gr vss sg13_lv_nmos w=6u l=20u ng=20  ; twenty element followers, near the element's density at tt
xmls gr vbn vss vss sg13_lv_nmos w=2u l=2u  ; half a unit
xmm1 fd fd vdd vdd sg13_lv_pmos w=2u l=4u  ; copies the follower current
xmm2 vpr fd vdd vdd sg13_lv_pmos w=2u l=4u  ; matches xmm1
xmpd2 vpr vpr vss vss sg13_lv_nmos w=0.5u l=4u  ; same as the element's sink

* detector references
xdetref vdd vss vbn vbp vsw vtk fmfsk_det_ref
xcsw vsw vdd cap_cmim w=20u l=20u  ; 0.6 pF, vsw is referred to vdd
xctk vtk vss cap_cmim w=40u l=40u  ; 2.5 pF

.ends fmfsk_bias
