.subckt fmfsk_gain_cell vdd vss inp inn outp outn vbn vbp vpr

* loads
xrp vdd outp vss rppd w=0.5u l=404u  ; 206 kohm, 0.6 V at the 3 uA left by xmo1
xrn vdd outn vss rppd w=0.5u l=404u  ; matches xrp

* output sources
* One pmos unit carries a quarter of pair a's current past each load, which
* raises the load resistance and the gain by a third at the same drop.
xmo1 outp vbp vdd vdd sg13_lv_pmos w=4u l=2u  ; one unit
xmo2 outn vbp vdd vdd sg13_lv_pmos w=4u l=2u  ; matches xmo1

* cascodes
xmc1 outp vcg sump vss sg13_lv_nmos w=20u l=0.5u ng=4  ; 0.1 uA per square, same fingers as pair a
xmc2 outn vcg sumn vss sg13_lv_nmos w=20u l=0.5u ng=4  ; matches xmc1

* pair a
* The short channel raises the threshold by about 25 mV over l=1u, and pair a's
* gate-source voltage is all the room that its drain and the cascode share.
xm1 sumn inp taila vss sg13_lv_nmos w=20u l=0.5u ng=4  ; gm/Id 24 at 4 uA, 10 um2 for offset
xm2 sump inn taila vss sg13_lv_nmos w=20u l=0.5u ng=4  ; matches xm1
xm5 taila vbn vss vss sg13_lv_nmos w=18u l=1u ng=9  ; nine units, less the diode's one

* pair b, crossed
* Pair b runs deeper in weak inversion than pair a, so its gm per current is
* the same, and its shorter channel sets its gate-source voltage about 35 mV
* higher, which is the drain headroom that pair b has over pair a.
xm3 sump extp tailb vss sg13_lv_nmos w=16u l=0.25u ng=4  ; gm within 3 % of pair a's
xm4 sumn extn tailb vss sg13_lv_nmos w=16u l=0.25u ng=4  ; matches xm3
xm6 tailb vbn vss vss sg13_lv_nmos w=16u l=1u ng=8  ; 8 uA, equal to pair a

* bleed sources into the summing nodes
xm7 sump vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4  ; four units, pair b's half current
xm8 sumn vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4  ; matches xm7

* cascode gate from the cell's own tail
xmg1 vcg vbp vdd vdd sg13_lv_pmos w=4u l=2u  ; one unit
xmg2 vcg vcg taila vss sg13_lv_nmos w=0.5u l=1.4u  ; about 37 times the cascode's current per square, in moderate inversion, puts sump 0.12 V above taila

* output clamp
xmk1 outp outp outn vss sg13_lv_nmos w=2u l=0.5u  ; off at small signal
xmk2 outn outn outp vss sg13_lv_nmos w=2u l=0.5u  ; matches xmk1

* offset extractor
xprp inp extp vdd vss vpr fmfsk_pseudo_res
xprn inn extn vdd vss vpr fmfsk_pseudo_res
xcep extp vss cap_cmim w=51.6u l=51.6u  ; 4 pF, 4 kHz with the pseudo-resistor
xcen extn vss cap_cmim w=51.6u l=51.6u  ; matches xcep

.ends fmfsk_gain_cell
