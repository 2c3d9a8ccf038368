# polar_pa

polar_pa is the output stage of a 2.4 GHz polar transmitter for a body-area-network radio, built as
hard IP on IHP SG13G2 with sg13_lv MOS devices. It delivers at least -2 dBm into 50 ohm from a
1.08 to 1.32 V supply over -40 to 105 C. The phase-modulated carrier is squared up by an inverter
preamplifier, its NMOS self-biased and its PMOS biased from a resistor reference, and switches the
bottom device M_O1 of a cascode class-C amplifier. The 4-bit envelope code sets the cascode gate
vg through a binary-weighted current-mirror DAC and a weak-inversion level shifter, so the height
of the drain current pulses follows the code. A feedback device M2 returns part of the sense current
to the DAC reference, which bends the code-to-current transfer so that the output amplitude is linear
in the code (Kopta et al., "A 2.4-GHz low power polar transmitter for wireless body area network
applications", section 4).

```
 rfin --50 ohm--> [preamp] --Cc--> M_O1 (switch, vb ~0.1 V under threshold) --+ s2 --300 fF-- d
                                                                              |
 ibias --> [env_dac] --x--> M1 (sense) -- replica of M_O1 --------- M_O2 (cascode, gate vg) -- d --> [out_match] --> rfout
 d0..d3 -->   ^   ^     |                                              |                  6.1 nH coil to vdd
              |   |     +--> M3 (PMOS follower) --> vg --+-- Cdec 3 pF
              |   +-- 4:1 return mirror <-- cascode <-- M2  +-- M4 (PMOS source)
              +-- keep-alive, one unit into x
```

The blocks are one file each under ip/: polar_pa and env_bias (parents), preamp, pa_cascode,
out_match, decap, env_dac, fb_pair and lvl_shift, with the output coil as a model (coil). Each
device's size has its reason beside it. The benches
are plain ngspice decks under benches/, and tools/polar_meas.py computes what ngspice's meas cannot
(INL, phase margin, bandwidth, the envelope per carrier cycle, AM-PM spread, settling, conduction
angle). doc/process_port.md says what changed from the 65 nm source design and derives M,
doc/design_review.rst keeps the review findings with what covers each, and doc/design_notes.md the
failures met on the way. doc/model.md describes the real-number model of the amplitude path
(model/polar_pa_model.sv) and the bench that fills its tables at each corner. The code reaches the
DAC through env_if (rtl/env_if.sv), a 4-bit register on the 10 MHz envelope clock with reset and
transmit enable, which goes through the stock OpenROAD flow (flow/) and is described in
doc/env_if.md. env_if also holds the phase predistortion of the low codes: a table of one 8-bit phase
word a code, written through a small register port, whose word for the code on the DAC leaves on the
same clock edge for the phase modulator outside the IP. The default table is generated from the
codes bench at tt by tools/phase_table.py (`make phase_table`) and cancels the stage's AM-PM, about
17 deg from code 15 to code 0, to a fraction of a degree at tt.

The datasheet, with pins, operating conditions, results and plots, is [doc/datasheet.md](doc/datasheet.md).

## Layout

Every listed cell is drawn by layout/core.py from the kit's PCells (`make gds` writes
build/gds/LEAF.gds; no GDS is committed). The DAC's 15 units, their reference, the keep-alive unit
and dummies sit in one common-centroid row in one orientation. M1's nine fingers and M2's one share
one diffusion row at M_O2's 0.51 um pitch, with M2 at M1's centroid and tied-off dummy gates at both
ends. M_O1 and M_O2 are multi-finger devices beside Cdec, and M_O1's gate is fed through via arrays
onto a 0.41 um strap over its whole bar. The preamplifier's inverter sits on a Metal1 to Metal3 vss
rail, and its output, vss and vdd are labelled together where they meet pa_cascode. out_match is one
MIM capacitor on full-height via towers, and decap four MIM squares of 57 um beside the carrier path.
Each leaf has its own configuration, signoff/LEAF.toml, with DRC, LVS and one row of its own.

The kit's KLayout deck, which `signoff` runs for DRC, tests the wide-line spacing rules (M1.e, M1.f,
and Mn.e, Mn.f on Metal2 to Metal5) as a separation between a metal and its own wide part, and that
reports nothing where both lines are wide: two wide Metal1 lines 0.21 um apart pass it. `make
wide_space` (tools/wide_space.py, part of `make test`) checks these rules on every leaf's GDS with the
kit's rule values, on the merged metal, and fails on any violation. In pa_cascode, M_O1's gate strap
and its feed keep 0.24 um from the 3 um vss bus on Metal1 to Metal3 and from the 1 um ring on
Metal1, where M1.e asks 0.22 um and M2.e and M3.e 0.24 um.

The coil is not drawn. The specification takes it as a lumped element with a Q of 10, so it is a
model (ip/coil.spice, 6.1 nH with 9.35 ohm) that every stage bench hangs from vdd to the drain pin
lx, and it is no listed cell. The kit's bondpad model is empty, so every stage bench loads rfout
with an estimate of 100 fF for the pad (benches/pad.spice).

![The drawn leaves](doc/layout.png)

doc/layout.png (from left: env_dac, fb_pair, lvl_shift, pa_cascode, preamp, out_match, decap) is
drawn from the built GDS by `make picture` (tools/layout_png.py).

| leaf | area | own row |
|---|---|---|
| env_dac | 4310 um2 | smallest step between adjacent codes, 1.0 LSB at tt, ss_cold and ff_hot |
| fb_pair | 129 um2 | M2's current against one finger of M1, 0.946 to 0.998 |
| lvl_shift | 4234 um2 | M4's current with 0.15 V of headroom, 71.3 to 75.5 uA |
| pa_cascode | 6252 um2 | pulse at code 15's gate voltage, 8.64 mA at tt, 5.19 to 12.0 mA (at least 5 mA) |
| preamp | 2789 um2 | edge time into Cc and an M_O1-sized load, 54.4 to 60.7 ps (at most 70 ps) |
| out_match | 618 um2 | series capacitance at 2.44 GHz, 565 to 688 fF (527 to 715 fF) |
| decap | 13711 um2 | capacitance from vdd to vss at 2.44 GHz, 17.6 to 21.5 pF (16.6 to 22.5 pF) |

The drawn core is 0.0320 mm2 in all, 0.0137 mm2 of it the decap. The rows are from the CI run behind
the results, on each extracted leaf at tt, ss_cold and ff_hot.

## Extraction

In the stage benches each listed cell runs as its extraction, so values.csv labels every stage row
"configured": signoff simulates the netlist that the configuration names for each cell, after it has
matched that netlist against the cell's schematic and found at least half of Magic's capacitance in
it. `make extract` runs `signoff extract` on each leaf's own configuration, which gives Magic's flat
netlist with one device a finger, and tools/merge_fingers.py merges the parallel fingers back into
the PCells' multi-finger devices. A split netlist ran the stage 2.9 times slower and carries the
kit's outer-fringe capacitance once a finger (see the design notes).

The merged netlists keep each device's junction areas and perimeters, summed over its fingers, and
all of Magic's wiring capacitance between nets. The four carrier leaves (preamp, pa_cascode,
out_match and decap) are extracted with parasitics "rc" and keep their wiring resistance too: the
merge (`--rc`) reduces each net to resistors between its terminal groups (a port, or one merged
device's pin), which hold every DC resistance between the groups that Magic's network has. A
piece's capacitance goes to its nearest group. env_dac, fb_pair and lvl_shift carry only bias and
control currents and keep capacitance alone. The extraction leaves out the resistance and
capacitance distributed inside a group (every finger of M_O2's drain sees the group's average, not
its own strip), the wiring's inductance, which Magic does not extract, and coupling through the
substrate. doc/extraction.md gives the reduction and its checks.

The wiring resistance costs about 0.4 dB where the power margin is least. At ss_hot, pout and
pout_package give -0.79 dBm and -0.95 dBm on the extracted layout with capacitance alone
(`signoff sim signoff/polar_pa.toml pout pout_package --corner ss_hot` on commit a187451, with the
carrier leaves set to "c" in a copy of the project), and -1.18 dBm and -1.36 dBm with the wiring
resistance (the CI run of commit 0a1dc95, the same layout).

## Results

Every figure below is from `.ci/run` on a clean clone of commit 163efd9 with an empty HOME, that is
`make test` and its `signoff run signoff/polar_pa.toml`, on all five corners of the specification.
The view "extracted" means every listed cell as extracted and merged, the carrier leaves with their
wiring resistance, the coil as its model and the pad as its 100 fF estimate. "model" is the
real-number model on tables that the model benches take from the extracted stage at the same corner,
"RTL" is env_if in Icarus and "flow" is env_if routed by the stock OpenROAD flow. The typical figure
is at tt (1.20 V, 27 C); the worst is the least favourable of tt, ss_cold, ss_hot, ff_cold and
ff_hot, and for inl and mn_15 of the 16 fixed-seed mismatch samples at tt. The same table, with
plots and the model's tables per corner, is in the datasheet.

| row | limit | tt | worst | at | view |
|---|---|---|---|---|---|
| pout | >= -2 dBm | 0.68 dBm | -1.17 dBm | ss_hot | extracted |
| efficiency | >= 10% | 24.2% | 20.5% | ss_hot | extracted |
| inl | <= 0.75 LSB | 0.23 LSB (no mismatch) | 0.39 LSB | tt, mismatch sample 7 | extracted |
| inl_corners | <= 0.75 LSB | 0.23 LSB | 0.37 LSB | ss_hot | extracted |
| envelope_bw | >= 3 MHz | 10.6 MHz | 8.7 MHz | ff_hot | extracted |
| ls_phase_margin | >= 55 deg | 62.4 deg | 62.4 deg | tt | extracted |
| supply_power | < 10 mW, tt only | 4.84 mW | | tt | extracted |
| model_match | <= 0.5 dB | 0.019 dB | 0.084 dB | ff_hot | model |
| ampm (stretch) | <= 10 deg | 5.3 deg | 5.9 deg | ff_cold | extracted, without predistortion |
| model_evm (stretch) | < 5% | 2.28% | 2.55% | ff_hot | model, default phase words |
| function_tt | >= 15 steps, tt only | 15 | | tt | extracted, through env_if |
| function | >= 15 steps | 15 | 15 | all | extracted, through env_if |
| preamp_phase_margin | >= 45 deg | 89.4 deg | 87.4 deg | ss_cold | extracted |
| startup | <= 5 us | 0.122 us | 0.127 us | ss_hot | extracted |
| logic_bench | 0 failures | 0 | | once | RTL |
| logic_reset | 0 unknown outputs | 0 | | once | RTL |
| setup_slack | >= 0 ns | 65.6 ns | | slow and fast, 5% derate | flow |
| hold_slack | >= 0 ns | 0.0967 ns | | slow and fast, 5% derate | flow |
| route_violations | 0 | 0 | | once | flow |
| stress (project) | <= 1.6 V | 1.20 V | 1.46 V | ff_cold | extracted |
| stress_package (project) | <= 1.6 V | 1.21 V | 1.36 V | ff_cold | extracted, package rails |
| ampm_pd (project) | <= 3 deg | 0.19 deg | 1.65 deg | ff_cold | extracted, default phase words |
| pout_package (project) | >= -2 dBm | 0.49 dBm | -1.35 dBm | ss_hot | extracted, package rails |
| startup_op (project) | <= 0.5 LSB | under 0.0001 LSB | under 0.0001 LSB | all | extracted, codes 0 and 15 |
| walk_settle (project) | <= 80 ns | 57.7 ns | 66.7 ns | ff_hot | extracted, through env_if |
| walk_mid (project) | >= 2 steps | 2 | 2 | all | extracted, through env_if |
| model_codes (project) | <= 0.5 dB | 0.028 dB | 0.109 dB | ff_hot | model against extracted, every code |
| model_step (project) | <= 20 ns | 2.8 ns | 11.5 ns | ss_hot | model against extracted, 0-to-15 step |
| model_steps (project) | >= 0.5 LSB | 0.97 LSB | 0.91 LSB | ss_hot | model |

The ss_hot margin of pout is 0.83 dB, and of pout_package 0.65 dB. The package rails are 1 nH and
0.1 ohm in vdd and in vss. The project prints more figures as stretch rows and bounds each by a
goal, so that the review's fixes stay in place:

| figure | bound | tt | worst | at |
|---|---|---|---|---|
| M N at code 15 | <= 0.5 | 0.432 | 0.489 | tt, mismatch sample 10 |
| M N at code 15, nominal devices | <= 0.5 | 0.432 | 0.437 | ff_cold |
| lowest M1 saturation margin over the codes | >= 0 mV | 45.0 mV | 31.7 mV | ff_cold |
| lowest M2 saturation margin | >= 0 mV | 151 mV | 136 mV | ff_hot |
| lowest M4 saturation margin | >= 0 mV | 235 mV | 50.1 mV | ss_hot |
| lowest DAC-unit saturation margin | >= 0 mV | 255 mV | 75.8 mV | ss_hot |
| conduction angle of M_O2 | <= 180 deg | 159 deg | 163 deg | ss_cold |
| die rail ripple on package rails | <= 100 mV | 41.3 mV | 57.4 mV | ff_cold |
| V_DB of M_O2 | <= 1.6 V | 1.94 V | 2.29 V | ff_cold (missed at every corner) |
| residual AM-PM with the default phase words (ampm_pd) | <= 2 deg | 0.19 deg | 1.65 deg | ff_cold |
| model against the stage, worst code (model_codes) | <= 0.2 dB | 0.028 dB | 0.109 dB | ff_hot |
| model against the stage, 0-to-15 settling (model_step) | <= 10 ns | 2.8 ns | 11.5 ns | ss_hot (missed there only) |
| H2 at rfout (h2) | <= -30 dBc | -18.9 dBc | -16.9 dBc | ss_hot (missed at every corner) |
| H3 at rfout (h3) | <= -30 dBc | -20.9 dBc | -19.9 dBc | ss_cold (missed at every corner) |

The leaves' own rows, from their configurations on the extracted leaf at tt, ss_cold and ff_hot:
the DAC's smallest step is 1.0 LSB at all three, M2's current per finger against M1's 0.972 at tt and
0.946 at worst (ss_cold), M4's current 73.8 uA at tt and 71.3 uA at worst (ss_cold), the cascode's
pulse at a fixed gate voltage 8.64 mA at tt and 5.19 mA at worst (ss_cold, against 5 mA), the
preamplifier's edge 57.7 ps at tt and 60.7 ps at worst (ff_hot), out_match's series capacitance
626 fF at tt (565 to 688 fF) and the decap 19.6 pF at tt (17.6 to 21.5 pF).

Four goals are open in signoff/pending, each with its best figure. V_DB of M_O2, whose drain swings
above vdd by design, peaks over the kit's 1.6 V at every corner and over the 2.0 V BVDSS minimum of
the process specification at ff_cold and ff_hot. The specification allows sg13_lv devices only, so no
device that takes the swing is at hand (the datasheet, "Device stress"). H2 and H3 miss -30 dBc at
every corner, because the match is a high-pass L-match. `make harmonics` (doc/harmonics.md) retuned
the coil, the series capacitor and a capacitive tap at rfout, and no case reaches -30 dBc on H2 at
tt, ss_hot and ff_cold while pout keeps its margin (the design notes, "Harmonics at rfout and a
capacitive tap"). The model's 0-to-15 step settles 11.5 ns sooner than the stage's at ss_hot, over
the 10 ns goal, because the model has one small-signal pole while the stage's amplitude dips after
its slew and creeps over a slower tail. polar_pa's verdict is therefore SIGNOFF OPEN, and the
other configurations end SIGNOFF PASS. doc/inl_mn.md (`make inl_mn`) gives the worst INL and M N
over the corners and the samples together. `make crossings` (doc/crossings.md) met every row at
the ten crossings on commit 81866eb, and `make review` (doc/review_cases.md, on commit b099226)
keeps the plan's listed cases, of which the 20 uA / 5 pF level shifter misses 55 deg by less than
one degree, as the plan's review expected. The preamplifier's current, which was over the plan's
1.5 mA budget at the fast corners, is at most 0.80 mA with no carrier and 1.05 mA with it (ff_hot),
from a copy of the pout deck with the supply split, outside CI, on the schematic preamplifier of an
earlier commit (see the design review, D6).

## The walk through env_if

The walk drives the DAC through env_if. Its clock, reset, transmit enable and code come from the
bench through 50 ohm with 200 ps edges. In the first sample tx_en is low while the code is 9, and in
the 15-0-15 step rst_n is asserted just after the clock edge, so both samples must give code 0's
amplitude; the rows function, walk_settle and walk_mid judge them with the rest.

env_if runs there as its routed gate netlist in Icarus, inside ngspice's d_cosim, with bridges that
take the clock-to-Q time, edge and drive of the kit's flip-flop from its Liberty, not on the kit's
standard-cell transistors. On transistors the first 300 ns of the walk at tt took 220 s of analysis
against 78 s with the DAC pins driven from sources, which would have made the walk about 30 minutes a
corner and CI about 150 CPU minutes for the walk alone. Through d_cosim the same 300 ns took 82 s
(doc/env_if.md has the bridges and the runs).

The walk's carrier follows env_if's phase output. The bench's carrier source leads by the signed word
that env_if sends with each code, 0.25 deg an LSB, as the phase modulator outside the IP would apply
it, and the table's write port is held low, so the walk runs the default table. The walk prints the
largest phase error once each step of more than one code has settled, against the ramp's settled
phase at code 15 (phase_err_deg_N), and the spread of the ramp's settled phases (phase_spread_deg).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (read `signoff help`).
`signoff run signoff/polar_pa.toml` runs every bench at the five corners and the mismatch run, the
model, logic and flow benches, and compares the limits with the locked copy. Its last line gives the
verdict, and only SIGNOFF PASS is signed off. In the CI run above the seven leaves' configurations
ended SIGNOFF PASS, and polar_pa ended SIGNOFF OPEN, because its failing items, the goals on V_DB of
M_O2, H2, H3 and the model's step, stand in signoff/pending. polar_pa is therefore not signed off yet.

Five planted faults show that the checks bite. Each is a patch applied to a copy:

| fault | slip | caught by |
|---|---|---|
| tests/faults/dac_unit_via.patch | one via left out of a DAC unit | LVS of env_dac |
| tests/faults/no_compensation.patch | the 3 pF at x dropped from lvl_shift, schematic and drawing | ls_phase_margin, 37.7 to 40.9 deg |
| tests/faults/bit3_short.patch | bit 3 of the DAC built from seven units, schematic and drawing | model_steps, 0 LSB at every corner |
| tests/faults/reset_bit3.patch | env_if's reset leaves d3 uncleared | logic_reset, 18 unknown outputs |
| tests/faults/table_addr_swap.patch | the phase table's write address has bits 0 and 1 swapped | logic_bench, 561 failed checks |

## Setting up

The machine needs ngspice with its XSPICE code models and d_cosim, Icarus Verilog, Yosys and
OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT, `signoff`,
Python 3 with NumPy and the klayout module, and make. The datasheet's plots need matplotlib.

    make test       # what CI runs: the Python tests, the layout, its wide-line spacing and its
                    # extraction, env_if, the open list, then signoff run on each configuration
    make sim        # every bench of the stage at tt, one after the other
    make gds        # the seven leaves' GDS
    make wide_space # M1.e, M1.f, Mn.e and Mn.f on the seven leaves' GDS
    make extract    # their extraction, merged, in build/merged
    make flow       # env_if through the stock OpenROAD flow, into build/flow
    make env_if     # the flow, then env_if's routed netlist compiled for d_cosim
    make phase_table COMMIT=...  # env_if's default phase words from a codes run at tt
    make logic      # env_if's self-checking testbench and reset test in Icarus
    make datasheet RUN=build/signoff/polar_pa COMMIT=...   # the datasheet's tables and plots
    make crossings  # the crossings outside CI, into doc/crossings.md
    make review     # the design review's what-if cases, into doc/review_cases.md
    make inl_mn     # the worst INL and M N over the corners and samples, into doc/inl_mn.md
    make harmonics  # H2 and H3 with the drawn match and retuned taps, into doc/harmonics.md
    make picture    # doc/layout.png
    make port       # the fit behind the derivation of M, into doc/port_fit.txt

`.ci/run` installs what is missing and calls `make test`.

## Run times

`.ci/run` on a clean clone of commit 163efd9 with an empty HOME took 20.2 minutes on 8 cores and
112 CPU minutes in all (6582 s user, 126 s system), under the 120 minutes at which CI stops even on a
2-core machine, where it would take about 56 minutes. The same run on commit 8192742 took 15.8
minutes and 88 CPU minutes in an earlier session, and the machine runs the same decks slower now:
the walk at tt on one thread took 451 s of CPU on commit f1a22d0 and 444 s on 163efd9 in this
session, against the 406 s of analysis recorded below, and its corners in the CI run on 163efd9
took 443 to 514 s of analysis each, against 354 to 411 s in the run on 8192742. The wide-line check
and its tests add about 2 s. In the run on 8192742 the model_codes bench had added about 13 CPU
minutes over its five corners (16 minutes in the run on 163efd9), the walk's phase source about 9%
of the walk, and the grown env_if about 2 CPU minutes to its flow, its fault and the walk's compile.
The walk runs at reltol 5e-4 instead of the 1e-4 of the other benches, which took a third off its
time: at tt its levels moved by at most 0.7 mV (0.03 LSB) and its settling times not at all. The
clean-clone runs before, on commits 0a1dc95 and 80284eb, took 14.7 and 15.9 minutes and 73 and 79
CPU minutes.

CPU time of each bench at tt with every listed cell extracted, measured with
`signoff sim signoff/polar_pa.toml BENCH --corner tt` on one thread (the walk and the flow on commit
44665d5, the model benches, pout_package and the walk's loaded figure from the logs of the CI run
on 8192742, the start-up on commit 8d9d984, the rest on earlier commits with four leaves extracted,
all in earlier sessions):

| bench | what it runs | CPU time at tt |
|---|---|---|
| pout | code 15, 20 ns transient | 12 s |
| pout_package | the same through the package rails | 7.4 s of analysis |
| codes | 16 codes, a 16 ns transient each, and the operating point at code 15 | 86 s (each of 16 mismatch samples the same again) |
| envbw | AC sweep of 15 codes | 6 s |
| loop | Tian probe of 16 codes and the preamplifier | 10 s |
| startup | operating point and 8 us supply ramp, at codes 0 and 15 | 1.5 s of analysis |
| walk | 21 samples at 10 MS/s through env_if, 2.13 us transient with the carrier on | 406 s of analysis (380 s in the CI run on 8192742) |
| model | 16 operating points, 15 AC sweeps, a code step, 21 PA-chain points and code 15 of 20 ns each, the model and env_if in Icarus | 33 s |
| model_codes | the same tables, 16 codes of 16 ns each and a 350 ns carrier-on step, the model in Icarus | 152 s |
| logic | env_if's testbench and reset test in Icarus | under 1 s |
| flow | env_if through the stock OpenROAD flow | 169 s (119 s on the wall) |

`make env_if` runs the flow once more before the benches (about 2 minutes). The walk is longer than the three
minutes a deck was planned to take. It needs about 170 time points per nanosecond to follow the
carrier. Magic's unmerged extraction, one device a finger, would have made every bench about three
times slower, which is why the fingers are merged (see the design notes).
