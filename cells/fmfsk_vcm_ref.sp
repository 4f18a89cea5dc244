.subckt fmfsk_vcm_ref vdd vss vbn vbp vcm

* load and cascode
xrl vdd vcm vss rppd w=0.5u l=1212u  ; three cell loads, 618 kohm at 1 uA
xmc vcm vcg sum vss sg13_lv_nmos w=5u l=0.5u  ; one finger of the cell's cascode

* pair a half
xma sum vcm taila vss sg13_lv_nmos w=5u l=0.5u  ; one finger of pair a
xmta taila vbn vss vss sg13_lv_nmos w=4u l=1u ng=2  ; two units, less the diode's one

* pair b half
xmb sum vcm tailb vss sg13_lv_nmos w=3.5u l=0.35u  ; one finger of pair b
xmtb tailb vbn vss vss sg13_lv_nmos w=2u l=1u  ; one unit

* bleed
xmbl sum vbp vdd vdd sg13_lv_pmos w=4u l=2u  ; one unit

* cascode gate from the own tail
xmgp vcg vbp vdd vdd sg13_lv_pmos w=4u l=2u  ; one unit, as in the cell
xmgd vcg vcg taila vss sg13_lv_nmos w=0.5u l=1.4u  ; same diode as the cell at the same current

* decoupling
xccm vcm vss cap_cmim w=40u l=40u  ; 2.5 pF, holds vcm under the input common mode

.ends fmfsk_vcm_ref
