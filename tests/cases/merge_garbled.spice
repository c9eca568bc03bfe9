* pair, extracted by Magic
.subckt pair d1 g s b
X0 d1 g s b sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u l=0.5u pre_layout=0
.ends pair
