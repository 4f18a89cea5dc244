.subckt fmfsk_detector vdd vss lop lon gp gn tkp tkn pdp pdn

* quadrature capacitors
xcq1 lop tkp cap_cmim w=36.5u l=36.5u  ; 2 pF, 1.6 % of the tank C
xcq2 lon tkn cap_cmim w=36.5u l=36.5u  ; 2 pF, matches xcq1

* top pair, no tail
xm1 tops gp vdd vdd sg13_lv_pmos w=20u l=1u ng=4  ; 10 uA at vsw, saturated from 0.15 V
xm2 tbot gn vdd vdd sg13_lv_pmos w=20u l=1u ng=4  ; matches xm1

* quad
* Bodies are tied to the common sources, which takes the body effect out of VSG
* and leaves drain headroom above pdp. Each half of the quad needs its own n-well.
xm3 pdp tkp tops tops sg13_lv_pmos w=20u l=1u ng=4  ; weak inversion at 5 uA, steers fully at the 0.25 V tank swing
xm4 pdn tkn tops tops sg13_lv_pmos w=20u l=1u ng=4  ; matches xm3
xm5 pdn tkp tbot tbot sg13_lv_pmos w=20u l=1u ng=4  ; matches xm3
xm6 pdp tkn tbot tbot sg13_lv_pmos w=20u l=1u ng=4  ; matches xm3

* loads
xr1 pdp vss vss rppd w=0.5u l=121.5u  ; 62 kohm, 0.31 V at 5 uA, centred in the filter input range
xr2 pdn vss vss rppd w=0.5u l=121.5u  ; matches xr1

* wire loads
xcw1 tops vss cparasitic c=5f
xcw2 tbot vss cparasitic c=5f
xcw3 pdn vss cparasitic c=5f
xcw4 tkp vss cparasitic c=5f
xcw5 tkn vss cparasitic c=5f

.ends fmfsk_detector
