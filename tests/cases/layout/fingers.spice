* three fingers of one device, one of them written drain-for-source,
* a stack of two that must stay apart, and a capacitor
.subckt cell d g s b
X0 d g s b sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X1 s g d b sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X2 d g s b sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1u w=2u l=0.13u pre_layout=0
X3 d g x b sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X4 x g s b sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.2u pre_layout=0
X5 d g s b sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u
+ l=0.2u pre_layout=0
Cw0 d s 1.5e-17
.ends cell
