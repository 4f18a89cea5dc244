.subckt fmfsk_lowpass vss in out

* 1 Mohm in five folded segments
xr1 in r1 vss rppd w=0.5u l=96u b=3  ; 200 kohm at minimum width, four legs for a compact block
xr2 r1 r2 vss rppd w=0.5u l=96u b=3  ; as xr1
xr3 r2 r3 vss rppd w=0.5u l=96u b=3  ; as xr1
xr4 r3 r4 vss rppd w=0.5u l=96u b=3  ; as xr1
xr5 r4 out vss rppd w=0.5u l=96u b=3  ; as xr1

* 19 pF to ground
* The corner is 8 kHz only with the detector's 60 kohm load in series, and sits
* midway in log between its ss and ff values.
xc1 out vss cap_cmim w=79.8u l=79.8u  ; half of 19 pF
xc2 out vss cap_cmim w=79.8u l=79.8u  ; as xc1

.ends fmfsk_lowpass

.subckt fmfsk_buffer vdd vss inp inn out vbp

* five-transistor ota
xt tail vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2  ; two vbp units, 2 uA
* The pair sits in its own n-well tied to the tail. Without body effect the VSG
* stays low enough for the tail to saturate at 0.5 V input at ss.
xm1 d1 inp tail tail sg13_lv_pmos w=10u l=2u  ; weak inversion at 1 uA
xm2 out inn tail tail sg13_lv_pmos w=10u l=2u  ; matches xm1
xm3 d1 d1 vss vss sg13_lv_nmos w=4u l=4u  ; long for output resistance, saturated at 0.12 V
xm4 out d1 vss vss sg13_lv_nmos w=4u l=4u  ; matches xm3

* wire loads
xcw1 tail vss cparasitic c=5f
xcw2 d1 vss cparasitic c=5f

.ends fmfsk_buffer

.subckt fmfsk_filter vdd vss in out vbp
xlp vss in lp fmfsk_lowpass
xbuf vdd vss lp out out vbp fmfsk_buffer
xcw lp vss cparasitic c=5f
.ends fmfsk_filter
