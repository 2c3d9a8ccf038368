* Pad load at rfout: an estimate of 100 fF, because the kit's bondpad subcircuit is empty
.subckt pad rfout vss
cpad rfout vss 100f
.ends pad
