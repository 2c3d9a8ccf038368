* Supply decoupling beside the carrier path
.subckt decap vdd vss

* 19.5 pF in four MIM squares, 3.3 ohm at the carrier, against the drain pulses' supply current
xc1 vdd vss cap_cmim w=57u l=57u
xc2 vdd vss cap_cmim w=57u l=57u
xc3 vdd vss cap_cmim w=57u l=57u
xc4 vdd vss cap_cmim w=57u l=57u
.ends decap
