.subckt fmfsk_driver vdd vss inp inn lop lon gp gn vbn vbp vpr vsw

* bias isolation
* The slicer and the inverters couple the carrier into the gates on vbn and
* vbp, which the gain cells share, and a mismatched cell turns it into
* differential signal. With one 40 kHz section in each line this closed a loop
* around the limiter in some mismatch samples (fhigh down to 0.6 MHz), so each
* line has two. At 40 kHz a section still passed enough near 50 kHz to put a
* dip in the limiter's response in samples with a large cell offset, so each
* section is now near 10 kHz.
xrin1 vbn vbnm vss rhigh w=0.5u l=1352u  ; 4 Mohm, no dc current
xcin1 vbnm vss cap_cmim w=51.6u l=51.6u  ; 4 pF
xrin vbnm vbnf vss rhigh w=0.5u l=1352u  ; matches xrin1
xcin vbnf vss cap_cmim w=51.6u l=51.6u  ; matches xcin1
xrip1 vbp vbpm vss rhigh w=0.5u l=1352u  ; 4 Mohm, no dc current
xcip1 vbpm vdd cap_cmim w=51.6u l=51.6u  ; 4 pF to vdd, as vbp is referred to it
xrip vbpm vbpf vss rhigh w=0.5u l=1352u  ; matches xrip1
xcip vbpf vdd cap_cmim w=51.6u l=51.6u  ; matches xcip1

* input cell, pair a
xma1 outn inp taila vss sg13_lv_nmos w=8u l=1u ng=2  ; weak inversion at 2 uA, area for offset
xma2 outp inn taila vss sg13_lv_nmos w=8u l=1u ng=2  ; matches xma1
xta taila vbnf vss vss sg13_lv_nmos w=8u l=1u ng=4  ; 4 uA, four bias units

* offset extractor
xpr1 inp gbp vdd vss vpr vss frontp fmfsk_pseudo_res
xpr2 inn gbn vdd vss vpr vss frontn fmfsk_pseudo_res
xce1 gbp vss cap_cmim w=51.6u l=51.6u  ; 4 pF, 4 kHz with the pseudo-resistor
xce2 gbn vss cap_cmim w=51.6u l=51.6u  ; matches xce1

* input cell, pair b
* Drains are crossed onto the opposite loads, so below the extractor corner
* pair b cancels the input offset that pair a amplifies.
xmb1 outp gbp tailb vss sg13_lv_nmos w=16u l=2u ng=4  ; pair a's W/L, so its gm matches at every corner
xmb2 outn gbn tailb vss sg13_lv_nmos w=16u l=2u ng=4  ; matches xmb1
xtb tailb vbnf vss vss sg13_lv_nmos w=8u l=1u ng=4  ; 4 uA, equal to pair a

* bleed sources and loads
xpb1 outp vbpf vdd vdd sg13_lv_pmos w=10u l=2u ng=2  ; 2.5 uA, leaves 1.5 uA in the load
xpb2 outn vbpf vdd vdd sg13_lv_pmos w=10u l=2u ng=2  ; matches xpb1
xrl1 vdd outp vss rppd w=0.5u l=550u  ; 280 kohm, 0.42 V at 1.5 uA
xrl2 vdd outn vss rppd w=0.5u l=550u  ; matches xrl1

* output clamp
* The single-ended stage is coupled and slices at the mean of outp - outn, so
* the input cell's clipping must be even on both sides. Left to the loads and
* bleeds it was not, and tt mismatch samples read 42.8 to 55.1 % duty.
xmk1 outp outp outn vss sg13_lv_nmos w=2u l=0.5u  ; off at small signal
xmk2 outn outn outp vss sg13_lv_nmos w=2u l=0.5u  ; matches xmk1

* coupling into the single-ended stage
* The stage takes only the carrier, and its gates sit at the centre of outp and
* outn. With outp and outn on the gates, the slicer, the gate drive and the
* detector toggled while the extractor nodes came up, and the ss operating
* point of the whole chain failed every homotopy. The slicer has no hysteresis,
* because 3 mV of it folded the homotopy and stopped long transients with a
* time step too small while the slicer switched.
xcc1 coupledp outp cap_cmim w=36.5u l=36.5u  ; 2 pF, top plate on the gate
xcc2 coupledn outn cap_cmim w=36.5u l=36.5u  ; matches xcc1
xrb1 coupledp centre vss rhigh w=0.5u l=676u  ; 2 Mohm, 40 kHz with xcc1
xrb2 coupledn centre vss rhigh w=0.5u l=676u  ; matches xrb1
xra1 outp centre vss rhigh w=0.5u l=1352u  ; 4 Mohm, sets centre midway between outp and outn
xra2 outn centre vss rhigh w=0.5u l=1352u  ; matches xra1

* differential to single ended
* xmd1 is three times as wide as xmd2, 41 to 57 mV of built-in offset, so that a
* balanced DC input always leaves slice low. With equal devices the resting
* state followed the stage's mismatch, and the homotopies of the whole chain's
* operating point failed where the slicer changed state.
xmd1 mir coupledn taild vss sg13_lv_nmos w=6u l=1u ng=3  ; three 2 um fingers, gate coupled from outn
xmd2 sgl coupledp taild vss sg13_lv_nmos w=2u l=1u  ; 1 uA at balance
xtd taild vbnf vss vss sg13_lv_nmos w=4u l=1u ng=2  ; 2 uA, two bias units
xpm1 mir mir vdd vdd sg13_lv_pmos w=4u l=2u  ; mirror at the bias unit
xpm2 sgl mir vdd vdd sg13_lv_pmos w=4u l=2u  ; matches xpm1

* slicer
* A copy of the mirror device trips at the mirror level, which is where sgl
* rests when balanced. Left free it pulls slice up with many times the unit
* current while the sink pulls down with one unit, and the slow fall skewed the
* duty cycle. xsl caps the pull-up near twice the sink's current at mid-rail,
* so both edges move slice with about 1.1 uA. xsl drops about UT ln 2 at the
* trip point, which moves the trip by a few mV at sgl.
xsl hs vbpf vdd vdd sg13_lv_pmos w=8.8u l=2u ng=2  ; 2.2 units, the sink gains 10 % at mid-rail
xsp slice sgl hs hs sg13_lv_pmos w=4u l=2u  ; same as xpm1, trips at the mirror level
xsn slice vbnf vss vss sg13_lv_nmos w=2u l=1u  ; one unit sink

* restoring inverters
xi1n sgla slice vss vss sg13_lv_nmos w=0.5u l=0.5u  ; long, limits crowbar on the slow fall
xi1p sgla slice vdd vdd sg13_lv_pmos w=1u l=0.5u  ; matches xi1n
xi2n sglb sgla vss vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum, light load
xi2p sglb sgla vdd vdd sg13_lv_pmos w=1u l=0.13u  ; matches xi2n
xi3n sglbb sglb vss vss sg13_lv_nmos w=0.5u l=0.13u  ; minimum, light load
xi3p sglbb sglb vdd vdd sg13_lv_pmos w=1u l=0.13u  ; matches xi3n

* tank drive
xlpn lop sglb vss vss sg13_lv_nmos w=1u l=0.13u  ; 10 ns edge into Cq
xlpp lop sglb vdd vdd sg13_lv_pmos w=2u l=0.13u  ; matches xlpn
xlnn lon sglbb vss vss sg13_lv_nmos w=1u l=0.13u  ; matches xlpn
xlnp lon sglbb vdd vdd sg13_lv_pmos w=2u l=0.13u  ; matches xlpp

* detector gate drive, low level vsw
* An nmos pull-down to vsw sees only 0.45 V of gate drive with a large body
* effect and takes 300 ns, so the pull-down is a pmos whose gate swings to vss.
xgpu gp sglb vdd vdd sg13_lv_pmos w=1u l=0.13u  ; pulls the top gate to vdd
xgpd vsw sglbb gp vdd sg13_lv_pmos w=2u l=0.13u  ; pulls the top gate to vsw in a few ns
xgnu gn sglbb vdd vdd sg13_lv_pmos w=1u l=0.13u  ; matches xgpu
xgnd vsw sglb gn vdd sg13_lv_pmos w=2u l=0.13u  ; matches xgpd

* vsw decoupling
* Each falling gate edge dumps the top device's gate charge into vsw. Without
* local decoupling the two detector halves drew unequal currents and pdp and
* pdn split by 22 mV at tt.
xcs1 vsw vdd cap_cmim w=57.7u l=57.7u  ; 5 pF, vsw is referred to vdd
xcs2 vsw vdd cap_cmim w=57.7u l=57.7u  ; with xcs1 keeps the split under 5 mV

* wire loads
xcw1 outp vss cparasitic c=5f
xcw2 outn vss cparasitic c=5f
xcw3 gbp vss cparasitic c=5f
xcw4 gbn vss cparasitic c=5f
xcw5 sgl vss cparasitic c=5f
xcw6 slice vss cparasitic c=5f
xcw7 sgla vss cparasitic c=5f
xcw8 sglb vss cparasitic c=5f
xcw9 sglbb vss cparasitic c=5f
xcw10 coupledp vss cparasitic c=5f
xcw11 coupledn vss cparasitic c=5f

.ends fmfsk_driver
