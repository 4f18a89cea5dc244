.subckt fmfsk_gain_cell vdd vss inp inn outp outn vbn vbp vpr

* loads
xrp vdd outp vss rppd w=0.5u l=337u  ; 171 kohm, 0.45 V at the 2.6 uA left by the bleed source
xrn vdd outn vss rppd w=0.5u l=337u  ; matches xrp

* pair a
xm1 outn inp taila vss sg13_lv_nmos w=20u l=1u ng=4  ; gm/Id 27 at 4.5 uA, 50 fF on the previous cell
xm2 outp inn taila vss sg13_lv_nmos w=20u l=1u ng=4  ; matches xm1
xm5 taila vbn vss vss sg13_lv_nmos w=16u l=1u ng=8  ; 8 uA, eight bias units

* pair b, crossed
* Drains go to the opposite loads, so below the extractor corner pair b
* cancels the offset that pair a amplifies. The cancellation is only as good as
* the match of the two transconductances, so pair b has pair a's W/L and runs at
* the same inversion level at every corner.
xm3 outp extp tailb vss sg13_lv_nmos w=34u l=2u ng=4  ; 15 % under pair a's W/L, which offsets the longer channel's extra gm
xm4 outn extn tailb vss sg13_lv_nmos w=34u l=2u ng=4  ; matches xm3
xm6 tailb vbn vss vss sg13_lv_nmos w=16u l=1u ng=8  ; 8 uA, equal to pair a

* bleed sources
xm7 outp vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=6  ; six units, keeps the output above vdd - 0.5 V at ss
xm8 outn vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=6  ; matches xm7

* output conductance cancellation
* The drains of pairs a and b and the bleed source add about 8 uS to the
* 5.8 uS load through short-channel DIBL, which would hold the cell near 18 dB
* at tt. This cross-coupled pair takes back about 5 uS. Its tail is held below
* one unit so that the net conductance stays positive at ss, where the same
* current gives the most transconductance.
xm9 outp outn tailx vss sg13_lv_nmos w=2u l=1u  ; 0.37 uA, weak inversion
xm10 outn outp tailx vss sg13_lv_nmos w=2u l=1u  ; matches xm9
xm11 tailx vbn vss vss sg13_lv_nmos w=1.5u l=1u  ; three quarters of a unit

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
