* two_fingers, written for the extraction tests
.subckt two_fingers a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=6u as=2p ps=8u w=5u l=1u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=10u as=4p ps=12u w=5u l=1u pre_layout=0
X2 a b vss vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=5u l=1u pre_layout=0
X3 a b vss rppd l=10u w=0.5u b=0
Cw0 a vss 2e-15
Cw1 vss a 1e-15
Cw2 a b 5e-19
Cw3 net_1_2 vss 3e-15
Rfloat0 net_1_2 0 1e15
.ends two_fingers
