.subckt first vss inp outp
X1 outp inp sum vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=5u l=0.5u pre_layout=0
.ends first
.subckt second vss inp outp
X1 outp inp sum vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=5u l=0.5u pre_layout=0
.ends second
