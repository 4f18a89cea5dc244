.subckt fmfsk_pseudo_res a b vdd vss vpr sink f

* swing reduction
* A limited input of 0.28 V per side pumps the stored level up by some 0.2 V,
* because the follower's body effect makes the pair conduct more on the high
* half cycle. This 80 kHz low-pass leaves about 50 mV at f, where the pair
* stays near its linear range and the level moves by a few mV.
xrf a f vss rhigh w=0.5u l=676u  ; 2 Mohm, its end capacitance of 32 fF sits on the cell output
xcf f vss cap_cmim w=25.8u l=25.8u  ; 1 pF, 80 kHz with xrf

* balanced pair
xp1 f g c c sg13_lv_pmos w=0.5u l=4u  ; 5 nA at the vpr-set VSG, 8 Mohm with xp2
xp2 b g c c sg13_lv_pmos w=0.5u l=4u  ; matches xp1
xfol vdd c g vss sg13_lv_nmos w=0.3u l=20u  ; 40 nA, only charges the two small gates
xsink g vpr sink vss sg13_lv_nmos w=0.5u l=4u  ; the diode that makes vpr, a second one stacked under it at sink gives 0.43 of the current

* clamps
* Beyond about 0.1 V the pair saturates at a few nA and the node behind it is
* left with almost no DC conductance, which stalls Newton and stretches
* power-up to about half a millisecond. These diodes hold f, b and c within one
* threshold of each other and stay off at the 50 mV that f carries in limiting.
xcl1 b b f f sg13_lv_pmos w=10u l=0.5u  ; conducts from f to b above one |Vtp|
xcl2 f f b b sg13_lv_pmos w=10u l=0.5u  ; matches xcl1, other direction
xcl3 f f c c sg13_lv_pmos w=10u l=0.5u  ; keeps c from floating above f
xcl4 b b c c sg13_lv_pmos w=10u l=0.5u  ; keeps c from floating above b

.ends fmfsk_pseudo_res
