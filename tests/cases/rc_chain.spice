* chain, extracted by Magic with wiring resistance
.subckt chain a g s
X0 a__2 g s s sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X1 a__1 s cap_cmim l=10u w=10u
Rw0 a a__1 10
Rw1 a__1 a__2 30
Cw0 a__1 g 1e-15
Cw1 a__2 g 2e-15
Cw2 a__1 a__2 5e-15
Cw3 a s 4e-15
.ends chain
