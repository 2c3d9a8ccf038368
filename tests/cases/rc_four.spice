* four, extracted by Magic with wiring resistance
.subckt four n s
X1 n__2 s cap_cmim l=10u w=10u
X2 n__3 s cap_cmim l=10u w=10u
X3 n__4 s cap_cmim l=10u w=10u
Rw0 n n__1 10
Rw1 n__1 n__2 10
Rw2 n__1 n__3 20
Rw3 n__3 n__4 30
.ends four
