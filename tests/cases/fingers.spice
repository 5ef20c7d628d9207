* two fingers drawn the other way round, one with other junctions, one on other nets
.subckt pair D G S B
X0 D G S B sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.3u pre_layout=0
X1 S G D B sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.3u pre_layout=0
X2 D G S B sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.3u pre_layout=0
X3 D S G B sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.3u pre_layout=0
C0 D S 1.5e-16
.ends pair
