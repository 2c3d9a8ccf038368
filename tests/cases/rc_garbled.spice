* chain, extracted by Magic with wiring resistance
.subckt chain a g s
X0 a__2 g s s sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
Rw0 a a__1 10
Rw1 a__1 a__2 3O
.ends chain
