* three fingers of one device, the second drawn with drain and source swapped
.subckt pair vdd vss inp outp
X1 outp inp sum vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=5u l=0.5u pre_layout=0
X2 sum inp outp vss sg13_lv_nmos ad=4p pd=4u as=3p ps=3u w=5u l=0.5u pre_layout=0
X3 vdd vss vdd vdd rppd l=101u w=0.5u
X4 outp inp sum vss sg13_lv_nmos ad=1p pd=1u as=2p
+ ps=2u w=5u l=0.5u pre_layout=0
X5 outp vss sum vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=5u l=0.5u pre_layout=0
X6 outp inp sum vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=4u l=0.5u pre_layout=0
C1 outp vss 1.5f
.ends pair
