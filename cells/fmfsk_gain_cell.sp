.subckt fmfsk_gain_cell vdd vss inp inn outp outn vbn vbp vpr sump sumn extp extn frontp frontn nextp nextn start

* loads
xrp vdd outp vss rppd w=0.5u l=404u  ; 206 kohm
xrn vdd outn vss rppd w=0.5u l=404u  ; matches xrp

* output sources on the level loop
xmo1 outp lev vdd vdd sg13_lv_pmos w=3u l=6u ng=3  ; three fingers of the level diode
xmo2 outn lev vdd vdd sg13_lv_pmos w=3u l=6u ng=3  ; matches xmo1

* level loop
* Each output is sensed behind the 80 kHz low-pass at the front of the next
* cell's extractor, where the limited carrier is down to about 50 mV, and
* compared with this cell's own stored input mean. The loop then also holds
* the level while the cell limits, when the tails' drain conductance moves it.
* The wider device on the input side lifts the output above the input, which
* is room for the cascode at ff and 70 C.
xso1 vdd nextp tsp vss sg13_lv_nmos w=1u l=4u  ; output side
xse1 lev extp tsp vss sg13_lv_nmos w=5u l=4u ng=5  ; five times xso1
xts1a tsp vbn tsp1 vss sg13_lv_nmos w=2u l=1u  ; two units in series, 0.43 of one
xts1b tsp1 vbn vss vss sg13_lv_nmos w=2u l=1u
xso2 vdd nextn tsn vss sg13_lv_nmos w=1u l=4u  ; matches xso1
xse2 lev extn tsn vss sg13_lv_nmos w=5u l=4u ng=5  ; matches xse1
xts2a tsn vbn tsn1 vss sg13_lv_nmos w=2u l=1u  ; matches xts1a
xts2b tsn1 vbn vss vss sg13_lv_nmos w=2u l=1u
xld lev lev vdd vdd sg13_lv_pmos w=1u l=6u  ; level diode
xlfa lev vbn lf1 vss sg13_lv_nmos w=2u l=1u  ; three units in series, 0.27 of one
xlfb lf1 vbn lf2 vss sg13_lv_nmos w=2u l=1u
xlfc lf2 vbn vss vss sg13_lv_nmos w=2u l=1u

* cascodes
xmc1 outp vcg sump vss sg13_lv_nmos w=25u l=0.5u ng=4  ; pair a's current density
xmc2 outn vcg sumn vss sg13_lv_nmos w=25u l=0.5u ng=4  ; matches xmc1

* pair a
* The short channel raises the threshold by about 25 mV over l=1u, and pair a's
* gate-source voltage is all the room that its drain and the cascode share.
xm1 sumn inp taila vss sg13_lv_nmos w=20u l=0.5u ng=4  ; 10 um2, 1.74 mV for the pair
xm2 sump inn taila vss sg13_lv_nmos w=20u l=0.5u ng=4  ; matches xm1
xm5 taila vbn vss vss sg13_lv_nmos w=18u l=1u ng=9  ; nine units, less the diode's one

* pair b, crossed
* Pair b has pair a's current and current density, so its tanh width is pair
* a's. The shorter channel puts its gate-source voltage about 30 mV above pair
* a's, which is pair b's drain room over pair a's.
xm3 sump extp tailb vss sg13_lv_nmos w=14u l=0.35u ng=4  ; 4.9 um2, 2.49 mV for the pair
xm4 sumn extn tailb vss sg13_lv_nmos w=14u l=0.35u ng=4  ; matches xm3
xm6 tailb vbn vss vss sg13_lv_nmos w=16u l=1u ng=8  ; 8 uA, equal to pair a

* bleed sources into the summing nodes
* The feed is two units in series and the bleeds are nine fingers of the
* diode, since a fraction made by a longer channel carries more than its share
* in this kit.
xm7 sump vbl vdd vdd sg13_lv_pmos w=18u l=7u ng=9  ; pair b's half current
xm8 sumn vbl vdd vdd sg13_lv_pmos w=18u l=7u ng=9  ; matches xm7
xbd vbl vbl vdd vdd sg13_lv_pmos w=2u l=7u  ; one finger of a bleed
xbfa vbl vbn bf1 vss sg13_lv_nmos w=2u l=1u  ; two units in series, 0.43 of one
xbfb bf1 vbn vss vss sg13_lv_nmos w=2u l=1u

* cascode gate from the cell's own tail
xmg1 vcg vbp vdd vdd sg13_lv_pmos w=4u l=2u  ; one unit
xmg2 vcg vcg taila vss sg13_lv_nmos w=0.5u l=1.4u  ; puts sump about 0.12 V above taila

* output clamp
xmk1 outp outp outn vss sg13_lv_nmos w=2u l=0.5u  ; off at small signal
xmk2 outn outn outp vss sg13_lv_nmos w=2u l=0.5u  ; matches xmk1

* offset extractor
* Each element's sink has a second one stacked under it, which gives 0.43 of
* the driver element's current at every corner and with the 10 pF capacitors
* takes the extractor corner about six times lower.
xprp inp extp vdd vss vpr skp frontp fmfsk_pseudo_res
xskp skp vpr vss vss sg13_lv_nmos w=0.5u l=4u  ; second sink of xprp
xprn inn extn vdd vss vpr skn frontn fmfsk_pseudo_res
xskn skn vpr vss vss sg13_lv_nmos w=0.5u l=4u  ; matches xskp
* Each 10 pF is two halves, because one MIM may not exceed 5625 um2 (MIM.g).
xcep1 extp vss cap_cmim w=57.7u l=57.7u  ; 5 pF
xcep2 extp vss cap_cmim w=57.7u l=57.7u
xcen1 extn vss cap_cmim w=57.7u l=57.7u  ; matches xcep1
xcen2 extn vss cap_cmim w=57.7u l=57.7u

* precharge
* The elements would take milliseconds to charge 10 pF from 0 V, so at power-up
* start holds these switches on and the stored levels follow the inputs. The
* cell has no gain while they are on.
xpcp extp start inp vdd sg13_lv_pmos w=0.5u l=0.5u
xpcn extn start inn vdd sg13_lv_pmos w=0.5u l=0.5u

.ends fmfsk_gain_cell
