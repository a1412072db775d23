* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1u w=1.5u l=0.13u pre_layout=0 rfmode=1
X1 b g a vss sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=2u w=1.5u l=0.13u pre_layout=0 rfmode=1
X2 a g b vss sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1u w=1.5u l=0.13u pre_layout=0 rfmode=1
X3 b g a vss sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=2u w=1.5u l=0.13u pre_layout=0 rfmode=1
X4 a b a vss sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X6 a vss cap_cmim l=5u w=5u
Cw0 a b 1.5e-15
.ends cell
