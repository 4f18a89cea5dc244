.subckt fmfsk_limiter vdd vss inp inn outp outn vbn vbp vpr vcm

* input termination
xrtp inp vcm vss rppd w=2u l=5.5u  ; 750 ohm, half the ceramic filter's 1.5 kohm
xrtn inn vcm vss rppd w=2u l=5.5u  ; matches xrtp

x1 vdd vss inp inn o1p o1n vbn vbp vpr fmfsk_gain_cell
x2 vdd vss o1p o1n o2p o2n vbn vbp vpr fmfsk_gain_cell
x3 vdd vss o2p o2n outp outn vbn vbp vpr fmfsk_gain_cell

.ends fmfsk_limiter
