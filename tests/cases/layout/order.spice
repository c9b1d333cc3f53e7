* four devices and a capacitor in Magic's order, a dummy on a net
* that Magic names by its coordinates
.subckt cell d g s b
X7 net_12_5_3_1 b well_12_9_3_5 b sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X2 x g s b sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
Cw0 d s 1.5e-17
X5 d g x b sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X1 d g s b sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
.ends cell
