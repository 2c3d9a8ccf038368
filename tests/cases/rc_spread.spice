* spread, extracted by Magic with wiring resistance
.subckt spread p g s
X0 p__1 g s s sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X1 p__2 g s s sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X2 p__3 s cap_cmim l=10u w=10u
Rw0 p p__1 10
Rw1 p__1 p__2 10
Rw2 p__2 p__3 10
.ends spread
