.subckt fmfsk_det_ref vdd vss vbn vbp vsw vtk

* cascode bias
* The l=1u sinks gain about 10 % per 0.1 V of drain voltage, and vsw follows
* vdd, so both sinks are cascoded to hold their drains at the bias diode's
* level. Without this the top device ran from 8 uA at ss to 12 uA at ff.
xm1 casc vbp vdd vdd sg13_lv_pmos w=4u l=2u  ; 1 uA unit source
xm2 casc casc stack vss sg13_lv_nmos w=2u l=1u  ; same as xm6, sets its source at the diode level
xm3 stack stack vss vss sg13_lv_nmos w=2u l=1u  ; copy of the vbn bias diode

* switch replica
xm4 vsw vsw vdd vdd sg13_lv_pmos w=1.6u l=1u  ; 1:10 of the top device, trimmed for its wider fingers and the 0.9 uA sink
xm6 vsw casc sinksw vss sg13_lv_nmos w=2u l=1u  ; cascode
xm5 sinksw vbn vss vss sg13_lv_nmos w=2u l=1u  ; 1 uA unit sink

* tank level
* The 200 kohm drop stands for the top device's drain headroom at the
* commutation crossing, so vtk sits one quad VSG below vdd - 0.2 V.
xr1 vdd mid vss rppd w=0.5u l=393u  ; 200 kohm, 0.2 V at 1 uA
xm7 vtk vtk mid mid sg13_lv_pmos w=4u l=1u  ; 1:10 of two quad devices at the crossing
xm9 vtk casc sinktk vss sg13_lv_nmos w=2u l=1u  ; cascode
xm8 sinktk vbn vss vss sg13_lv_nmos w=2u l=1u  ; 1 uA unit sink

.ends fmfsk_det_ref
