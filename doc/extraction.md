# Extraction of the drawn leaves

All seven leaves are drawn, and the stage benches simulate each one as its extracted layout.
`make extract` runs `signoff extract` on the leaf's own configuration, which gives Magic's flat
netlist with one device a finger, and tools/merge_fingers.py then merges the parallel fingers back
into the PCells' multi-finger devices. The merged netlist keeps each device's junction areas and
perimeters, summed over its fingers, and Magic's wiring capacitance between nets.

The four carrier leaves (preamp, pa_cascode, out_match and decap) also keep their wiring
resistance. They are extracted with parasitics "rc", and the merge (`--rc`) reduces each net to a
few resistors between its terminal groups. The other leaves (env_dac, fb_pair and lvl_shift) carry
only bias and control currents and are extracted with capacitance alone.

## Wiring resistance

Magic cuts a net into pieces joined by wire resistors, about a thousand of them in pa_cascode. The
merge keeps, for each net, the resistor network between its terminal groups, a group being a port
or one merged device's pin on the net (M_O2's 237 drain fingers make one group). A group draws its
current evenly over its fingers, so fingers on different pieces are parallel feeds. On the net's
Laplacian L this gives the groups an impedance matrix U' L+ U. We ground the first group, invert the
rest to an admittance matrix and place one resistor between every two groups whose conductance is
not zero. The result has every DC resistance between the groups that Magic's network has, pairwise
and with several groups driven at once, and it needs no centre node.

Each group gets its own node. A port keeps its name, and on an internal net the group with the most
fingers takes the bare net name, so probes such as `v(xdut.xpa.g1)` (M_O1's gates), `v(xdut.xpa.s2)`
(M_O2's sources) and `v(xdut.xpre.gp)` read the node that the devices see. The other groups are
named after the net, the device and the pin (`vss__X4_d`). Groups that sit on exactly the same
pieces share a node.

A group spread over several pieces is no true node, and the exact network can then need a negative
resistor between two groups. The merge keeps it, because ngspice takes a negative resistor and the
network as a whole stays passive, and it counts such resistors in its summary line. None of the
drawn leaves needs one so far. Groups whose currents are linear combinations of one another have no
admittance matrix, and the merge stops with an error on that net.

The wiring capacitance of each piece goes to the group with the lowest effective resistance to it.
A capacitor between two pieces of one net that land on the same group is dropped.

| leaf | nets | Magic's wire resistors | merged resistors | negative |
|---|---|---|---|---|
| pa_cascode | 8 | 1052 | 26 | 0 |
| preamp | 11 | 393 | 55 | 0 |
| out_match | 3 | 7 | 2 | 0 |
| decap | 2 | 5 | 5 | 0 |

The earlier merge fitted a star to each net, one centre and one arm a group. A star is exact for
three groups with positive arms, but not for more. On pa_cascode's vss (seven groups) the star gave
0.37 ohm from the port to M_O1's sources, where Magic's network has 0.24 ohm, and 0.13 ohm to
M_O2's bulk against 0.20 ohm. On the preamp's vss the star gave 1.00 ohm from the port to the NMOS
sources against 0.80 ohm. As an example of the exact form, pa_cascode's g1 has 5.42 ohm between
M_O1's gates and the coupling capacitor, 49.2 ohm between the gates and the bias resistor and
52.5 ohm between the capacitor and the resistor.

| pa_cascode net | groups | resistance from the first group (ohm) |
|---|---|---|
| d | port, M_O2 drain, neutralization capacitor | 0.59, 3.15 |
| s2 | M_O2 source, M_O1 drain, neutralization capacitor | 0.88, 4.45 |
| g1 | M_O1 gate, Cc, rb | 5.14, 26.6 |
| vss | port, M_O2 bulk, M_O1 source, M_O1 bulk, Cdec, vb capacitor, rb body | 0.20, 0.24, 0.20, 2.63, 9.56, 85.9 |

The extraction leaves out the resistance and capacitance distributed inside a group, since every
finger of a group sees the group's average and not its own strip. It also leaves out inductance of
the wiring, which Magic does not extract, and the substrate, whose coupling between devices is not
modelled.

## Effect on the stage

The runs below are `signoff sim signoff/polar_pa.toml pout pout_package --corner CORNER` with all
seven leaves extracted. The star ran on commit c449bc0 and the exact merge on commit eff5ebf.
stress_max and vdb_max are the pout bench's, and the CPU time is ngspice's analysis time from each
run's log.

| corner | merge | pout | pout_package | stress_max | vdb_max | CPU time (pout, package) |
|---|---|---|---|---|---|---|
| ss_hot | star | -1.216 dBm | -1.394 dBm | 1.080 V | 1.610 V | 5.7 s, 7.0 s |
| ss_hot | exact | -1.180 dBm | -1.359 dBm | 1.080 V | 1.613 V | 5.5 s, 6.3 s |
| ff_cold | star | 1.898 dBm | 1.747 dBm | 1.460 V | 2.287 V | 7.8 s, 9.1 s |
| ff_cold | exact | 1.931 dBm | 1.781 dBm | 1.462 V | 2.289 V | 6.9 s, 7.9 s |

The exact network gives 0.03 to 0.04 dB more output power at both corners, and the stage runs as
fast as with the star. On the switch's current path the star's largest error was the 0.13 ohm it
added from vss to M_O1's sources, but each net's share of the difference was not run apart. V_DB
of M_O2 stays over the kit's 1.6 V at both corners, as before.

### Earlier comparison with Magic's own netlists

Before the preamplifier, out_match and decap were drawn, pout at ss_hot was run with pa_cascode alone
extracted with wiring resistance (capacitance-only merge on commit b866b10, star on commit 1575fe2,
the other carrier leaves on their schematics). Magic's own netlists, split into single fingers, ran
from a copy of the configuration without the `extracted` key for pa_cascode.

| pa_cascode netlist | pout | output phase | stress_max | CPU time |
|---|---|---|---|---|
| merged, capacitance only | -0.67 dBm | -118.1 deg | 1.089 V | 5.4 s |
| merged, star of wiring resistance | -1.07 dBm | -120.9 deg | 1.086 V | 5.1 s |
| Magic's split fingers, capacitance only | -1.54 dBm | -133.7 deg | 1.072 V | 18.3 s |
| Magic's split fingers, full wiring resistance | -2.03 dBm | -137.1 deg | 1.067 V | 32.0 s |

The wiring resistance cost 0.40 dB with the star against 0.49 dB for the full network on the split
netlist. The split netlist loses another 0.87 dB from its extra gate-drain capacitance (design
notes, "Magic extracts one device a finger").

On its own configuration pa_cascode passes DRC and LVS with wiring resistance, and its pulse row
gives 5.12 mA at ss_cold against the 5 mA limit, on Magic's split netlist.
