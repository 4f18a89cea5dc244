.subckt fmfsk_limiter vdd vss inp inn outp outn vbn vbp vpr vcm

* input termination
xrtp inp vcm vss rppd w=2u l=5.5u  ; 750 ohm, half the ceramic filter's 1.5 kohm
xrtn inn vcm vss rppd w=2u l=5.5u  ; matches xrtp

* cells
x1 vdd vss inp inn o1p o1n vbn vbp vpr s1p s1n e1p e1n f1p f1n f2p f2n start fmfsk_gain_cell
x2 vdd vss o1p o1n o2p o2n vbn vbp vpr s2p s2n e2p e2n f2p f2n f3p f3n start fmfsk_gain_cell
x3 vdd vss o2p o2n outp outn vbn vbp vpr s3p s3n e3p e3n f3p f3n f4p f4n start fmfsk_gain_cell

* dc loads
* Each pair draws from a cell's summing nodes with its gates on the next cell's
* stored input mean, so it loads that cell's outputs at dc through the cell's
* own cascode and lowers its dc gain for its own offset by 1 + T0.
xd2p s1p e2p td2 vss sg13_lv_nmos w=3u l=1u  ; 1 uA, T0 3.5 to 5.6
xd2n s1n e2n td2 vss sg13_lv_nmos w=3u l=1u  ; matches xd2p
xtd2 td2 vbn vss vss sg13_lv_nmos w=4u l=1u ng=2  ; two units
xd3p s2p e3p td3 vss sg13_lv_nmos w=3u l=1u  ; as xd2p
xd3n s2n e3n td3 vss sg13_lv_nmos w=3u l=1u  ; matches xd3p
xtd3 td3 vbn vss vss sg13_lv_nmos w=4u l=1u ng=2  ; two units
xd4p s3p e4p td4 vss sg13_lv_nmos w=3u l=1u  ; as xd2p
xd4n s3n e4n td4 vss sg13_lv_nmos w=3u l=1u  ; matches xd4p
xtd4 td4 vbn vss vss sg13_lv_nmos w=4u l=1u ng=2  ; two units

* stored output mean of the last cell
* The driver keeps its stored means to itself, so the last cell's dc load and
* level loop read its outputs through an extractor of their own.
xpr4p outp e4p vdd vss vpr sk4p f4p fmfsk_pseudo_res
xsk4p sk4p vpr vss vss sg13_lv_nmos w=0.5u l=4u  ; second sink, as in the cell
xpr4n outn e4n vdd vss vpr sk4n f4n fmfsk_pseudo_res
xsk4n sk4n vpr vss vss sg13_lv_nmos w=0.5u l=4u  ; matches xsk4p
xce4p1 e4p vss cap_cmim w=57.7u l=57.7u  ; 10 pF in two halves, as in the cell
xce4p2 e4p vss cap_cmim w=57.7u l=57.7u
xce4n1 e4n vss cap_cmim w=57.7u l=57.7u  ; matches xce4p1
xce4n2 e4n vss cap_cmim w=57.7u l=57.7u
xpc4p e4p start outp vdd sg13_lv_pmos w=0.5u l=0.5u  ; precharge, as in the cell
xpc4n e4n start outn vdd sg13_lv_pmos w=0.5u l=0.5u  ; matches xpc4p

* start-up
* start rises from 0 V at about 5 mV/us once vbp is up, and the precharge
* switches open as it passes about 0.3 V, some 60 us after the supply ramp. At
* dc it sits at vdd.
xst start vbp vdd vdd sg13_lv_pmos w=0.5u l=6u  ; about 50 nA, 1/20 of a unit
xcst1 start vss cap_cmim w=57.7u l=57.7u  ; 10 pF in two halves
xcst2 start vss cap_cmim w=57.7u l=57.7u

.ends fmfsk_limiter
