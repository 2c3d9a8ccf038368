* wye, extracted by Magic with wiring resistance
.subckt wye n s
X1 n__2 s cap_cmim l=10u w=10u
X2 n__3 s cap_cmim l=10u w=10u
Rw0 n n__1 10
Rw1 n__1 n__2 20
Rw2 n__1 n__3 40
Cw0 n__1 s 1e-15
.ends wye
