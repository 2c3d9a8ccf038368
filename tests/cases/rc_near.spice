* near, extracted by Magic with wiring resistance
.subckt near p s
X1 p__2 s cap_cmim l=10u w=10u
Rw0 p p__1 10
Rw1 p__1 p__2 30
Cw0 p__1 s 1e-15
Cw1 p__2 s 2e-15
Cw2 p__1 p__2 5e-16
.ends near
