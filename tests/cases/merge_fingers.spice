* pair, extracted by Magic
.subckt pair d1 d2 g s b
X0 d1 g s b sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X1 s g d1 b sg13_lv_nmos ad=0.6p pd=3.2u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X2 d1 g s b sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X3 d2 g s b sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X4 d1 s g b cap_cmim l=4u w=4u
Cw0 d1 d2 1.5e-16
.ends pair
