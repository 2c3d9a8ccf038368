* pair, extracted by Magic with wiring resistance
.subckt pair b g s
X0 b__1 g s s sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X1 s g b__2 s sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X2 b__3 s cap_cmim l=10u w=10u
Rw0 b b__0 10
Rw1 b__0 b__1 100
Rw2 b__0 b__2 100
Rw3 b__0 b__3 20
.ends pair
