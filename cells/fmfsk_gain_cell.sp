.subckt fmfsk_gain_cell vdd vss inp inn outp outn vbn vbp vpr

* loads
xrp vdd outp vss rppd w=0.5u l=270u  ; 137 kohm, 0.56 V with pair a's current
xrn vdd outn vss rppd w=0.5u l=270u  ; matches xrp

* pair a
xm1 outn inp taila vss sg13_lv_nmos w=20u l=1u ng=4  ; gm/Id 27 at 4.5 uA, 50 fF on the previous cell
xm2 outp inn taila vss sg13_lv_nmos w=20u l=1u ng=4  ; matches xm1
xm5 taila vbn vss vss sg13_lv_nmos w=16u l=1u ng=8  ; 8 uA, eight bias units

* pair b, crossed
* Drains go to the opposite loads, so below the extractor corner pair b
* cancels the offset that pair a amplifies.
xm3 outp extp tailb vss sg13_lv_nmos w=40u l=8u ng=4  ; no signal, long for low gds and offset
xm4 outn extn tailb vss sg13_lv_nmos w=40u l=8u ng=4  ; matches xm3
xm6 tailb vbn vss vss sg13_lv_nmos w=16u l=1u ng=8  ; 8 uA, equal to pair a

* bleed sources
xm7 outp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4  ; four units, pair b's dc current
xm8 outn vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4  ; matches xm7

* output conductance cancellation
* The drains of pairs a and b add about 10 uS to the 7.3 uS load at short
* channel DIBL, which would hold the cell near 17 dB. This cross-coupled pair
* takes back about 7 uS, leaving the net conductance positive at every corner.
xm9 outp outn tailx vss sg13_lv_nmos w=2u l=1u  ; 0.25 uA, 7 uS in weak inversion
xm10 outn outp tailx vss sg13_lv_nmos w=2u l=1u  ; matches xm9
xm11 tailx vbn stack vss sg13_lv_nmos w=2u l=1u  ; two bias units in series give 0.5 uA
xm12 stack vbn vss vss sg13_lv_nmos w=2u l=1u  ; lower half of the stack

* neutralisation
xcnp outp inp cap_cmim w=2.4u l=2.4u  ; 9 fF, the Cgd of xm1
xcnn outn inn cap_cmim w=2.4u l=2.4u  ; matches xcnp

* offset extractor
xprp inp extp vdd vss vpr fmfsk_pseudo_res
xprn inn extn vdd vss vpr fmfsk_pseudo_res
xcep extp vss cap_cmim w=51.6u l=51.6u  ; 4 pF, 4 kHz with the pseudo-resistor
xcen extn vss cap_cmim w=51.6u l=51.6u  ; matches xcep

* wire loads
xwop outp vss cparasitic c=5f
xwon outn vss cparasitic c=5f
xwep extp vss cparasitic c=2f
xwen extn vss cparasitic c=2f

.ends fmfsk_gain_cell
