# Extraction of the drawn leaves

Every drawn leaf is simulated in the stage benches as its extracted layout. `make extract` runs
`signoff extract` on the leaf's own configuration, which gives Magic's flat netlist with one device a
finger, and tools/merge_fingers.py then merges the parallel fingers back into the PCells'
multi-finger devices. The merged netlist keeps each device's junction areas and perimeters, summed
over its fingers, and all of Magic's wiring capacitance between nets. The carrier leaves also keep
their wiring resistance. pa_cascode is extracted with parasitics "rc", and the merge (`--rc`)
reduces each net to a star of lumped resistors. The other carrier-path leaves (preamp, out_match
and decap) are not drawn yet, so pa_cascode is the only carrier leaf so far.

Magic cuts a net into pieces joined by about a thousand wire resistors in pa_cascode. The merge
turns each net into one centre node and one arm resistor from each terminal group, that is a port or
one merged device's pin on the net. An arm is fitted to the effective resistance between the groups
on Magic's resistor network, with a group's current spread evenly over its fingers, so the 237 drain
fingers of M_O2 count as parallel feeds. The wiring capacitance goes on the centres. As an example,
g1 in pa_cascode has three groups (M_O1's gates, the coupling capacitor's plate and the bias
resistor), joined in Magic's netlist by 23, 45 and 76 ohm. The star has arms of 12.1 ohm to M_O1's
gates, 7.2 ohm to the capacitor and 24.0 ohm to the resistor. The whole leaf then has 22 arms on 8
nets, from 1052 wire resistors.

| net | arms (ohm) |
|---|---|
| g1 | M_O1 gate 12.1, Cc 7.2, rb 24.0 |
| s2 | M_O2 source 0.35, M_O1 drain 0.53, neutralization capacitor 4.1 |
| d | port 0.10, M_O2 drain 0.50, neutralization capacitor 3.0 |
| vss | port 0.06, M_O1 source 0.31, M_O1 bulk 0.07, M_O2 bulk 0.06 |
| vg | port 0, M_O2 gate 2.5, Cdec 7.5 |

The extraction leaves out the resistance and capacitance distributed inside a net, since a finger
sees the average of its group and not its own strip. It also leaves out inductance of the wiring,
which Magic does not extract, and the substrate, whose coupling between devices is not modelled.

## Effect at ss_hot

The runs below are `signoff sim signoff/polar_pa.toml pout --corner ss_hot` on the extracted layout
of env_dac, fb_pair, lvl_shift and pa_cascode, with preamp, out_match and decap on their schematics.
The capacitance-only merge ran on commit b866b10 and the merge with wiring resistance on commit
1575fe2. Magic's own netlists, split into single fingers, ran from a copy of the configuration
without the `extracted` key for pa_cascode. The CPU time is ngspice's analysis time from the run's
log.

| pa_cascode netlist | pout | output phase | stress_max | CPU time |
|---|---|---|---|---|
| merged, capacitance only | -0.67 dBm | -118.1 deg | 1.089 V | 5.4 s |
| merged, lumped wiring resistance | -1.07 dBm | -120.9 deg | 1.086 V | 5.1 s |
| Magic's split fingers, capacitance only | -1.54 dBm | -133.7 deg | 1.072 V | 18.3 s |
| Magic's split fingers, full wiring resistance | -2.03 dBm | -137.1 deg | 1.067 V | 32.0 s |

The lumped resistance costs 0.40 dB against 0.49 dB for the full network on the split netlist, so
the star keeps most of the loss while the stage runs as fast as before. Most of it is in the
switch's current path: with the arms on vss and s2 shorted, pout is -0.83 dBm, against -1.01 dBm with
those on g1 shorted and -0.97 dBm with those on d, drv, vg and vb shorted. The split netlist loses
another 0.87 dB from its extra gate-drain capacitance (design notes, "Magic extracts one device a finger"),
and with the full wiring resistance it falls just under the -2 dBm row.

On its own configuration pa_cascode passes DRC and LVS with wiring resistance, and its pulse row
gives 5.12 mA at ss_cold against the 5 mA limit, on Magic's split netlist.
