# polar_pa datasheet

polar_pa is the output stage of a 2.4 GHz polar transmitter for a body-area-network radio, hard IP on
IHP SG13G2 with sg13_lv MOS devices only. It takes the phase-modulated carrier at rfin and a 4-bit
envelope code at d0..d3, and delivers the amplitude-modulated carrier into 50 ohm at rfout, with at
least -2 dBm at code 15 from a 1.08 to 1.32 V supply over -40 to 105 C.

An inverter preamplifier, its NMOS self-biased and its PMOS biased from a resistor reference,
squares up the carrier and switches M_O1, the bottom device of a cascode class-C amplifier. The code
sets the gate vg of the cascode device M_O2, so the height of the drain current pulses, and with it
the output amplitude, follows the code. The code drives a
binary-weighted current-mirror DAC (env_dac), whose current flows through node x into a sense device
M1, a scaled replica of M_O2. A weak-inversion level shifter (lvl_shift) closes the loop from x back to
vg, so vg settles where M1 carries the DAC's current, and M_O2 mirrors M1 while M_O1 conducts. A feedback device M2 (fb_pair) returns part of M1's
current to the DAC reference, which cancels the compression of M_O2 by its drain swing, so the
amplitude is linear in the code (Kopta et al., "A 2.4-GHz low power polar transmitter for wireless
body area network applications", section 4). An L-match (out_match) with a lumped 6.1 nH coil to vdd
turns the 50 ohm load into about 270 ohm at the drain.

```
 rfin ->[preamp]-> M_O1 --- M_O2 (gate vg) -- d ->[out_match]-> rfout (50 ohm)
                                  ^
 ibias, d0..d3 ->[env_dac]-x-> M1 (sense) ... M2 (feedback, back to the DAC)
                             |
                             +->[lvl_shift]-> vg (3 pF Cdec)
```

The blocks are hand-written SPICE subcircuits under ip/. Every one of them is drawn, with a 19.5 pF
decap beside the carrier path, in 0.0320 mm2 of drawn core. The coil is a lumped model outside the
core, hung from vdd to the drain pin lx.

## Pins

| pin | direction | level | range |
|---|---|---|---|
| vdd | supply | DC | 1.08 to 1.32 V, 1.20 V typical, one supply for every block |
| lx | output | drain of M_O2, to the output coil | 6.1 nH with 9.35 ohm (Q = 10) to vdd, outside the core |
| vss | ground | 0 V | |
| rfin | input | RF carrier, AC-coupled through 1.02 pF | 2.44 GHz, 0.4 V peak from a 50 ohm source |
| rfout | output | RF carrier, AC-coupled through 0.62 pF | into 50 ohm to vss |
| ibias | input | reference current I_B, sourced into the pin | 17 uA, 15.3 to 18.7 uA at the crossings |
| d0..d3 | input | envelope code, CMOS levels (0 V and vdd), d0 is the LSB | codes 0 to 15, from env_if in the walk, and as DC levels through 50 ohm in the other benches (with 200 ps edges in the model bench's step) |

Code 0 is not off. A keep-alive current holds the level-shifter loop closed at code 0, so the stage
gives a small floor amplitude there and the step to code 1 starts from a settled loop.

## Envelope interface

The code reaches d0..d3 through env_if (rtl/env_if.sv), a 4-bit register on the envelope clock, so
the four DAC bits switch together once a sample. The same edge presents the code's phase word to the
phase modulator outside the IP, which adds it to the carrier's phase to cancel the stage's AM-PM at
the low codes. env_if is synthesised and routed by the stock OpenROAD flow on the kit's standard cells
(doc/env_if.md).

| pin | direction | function |
|---|---|---|
| clk | input | envelope clock, 10 MHz |
| rst_n | input | asynchronous reset, active low: d at code 0, phase at code 0's default word, the default table restored |
| tx_en | input | transmit enable, sampled on the rising edge; low loads code 0 and code 0's word |
| code[3:0] | input | envelope code from the baseband, set up 70 ns before the edge, no hold time |
| d[3:0] | output | to d0..d3 of polar_pa |
| phase[7:0] | output | phase word of the code on d, to the phase modulator, on the same edge as d |
| table_we, table_addr[3:0], table_wdata[7:0] | input | write port of the phase table, sampled on the rising edge |
| table_rdata[7:0] | output | the word at table_addr before the edge, registered; 0 in reset |

The phase table holds one word a code:

| register | width | reset value | meaning |
|---|---|---|---|
| word[0] to word[15] | 8 bits each, two's complement | the default table (doc/env_if.md) | phase lead that the modulator gives the carrier at that code, 0.25 deg an LSB, -32 to +31.75 deg |

A word written on an edge reaches phase and table_rdata one edge later. The default table brings
every code's output phase to that of code 15, whose word is 0, as measured by the codes bench at tt.
It is written into the RTL by tools/phase_table.py (`make phase_table`) and is kept through tx_en low;
only rst_n restores it.

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 1.08 to 1.32 V, 1.20 V typical |
| temperature | -40 to 105 C, 27 C typical |
| carrier at rfin | 2.44 GHz sine, 0.4 V peak behind 50 ohm |
| reference current I_B | 17 uA behind 50 ohm |
| envelope code | 4 bits, 200 ps edges, one code every 100 ns (10 MS/s) |
| load | 50 ohm from rfout to vss, with 100 fF of pad (an estimate, since the kit's bondpad model is empty) |
| supply feed | ideal rails, or the package condition: 1 nH and 0.1 ohm in vdd and in vss (pout_package, stress_package, rail_ripple) |

The results are taken at five corners of process, supply and temperature:

| corner | MOS | resistors, capacitors | vdd | temperature |
|---|---|---|---|---|
| tt | typical | typical | 1.20 V | 27 C |
| ss_cold | slow | wcs | 1.08 V | -40 C |
| ss_hot | slow | wcs | 1.08 V | 105 C |
| ff_cold | fast | bcs | 1.32 V | -40 C |
| ff_hot | fast | bcs | 1.32 V | 105 C |

## Results

The rows are those of the specification, with the project's own rows after them. The typical figure is
at tt, and the worst is the least favourable value of the run over the five corners, or over the 16
fixed-seed mismatch samples at tt for inl and mn_15 (whose tt figure is then the run without mismatch).
Stretch rows are printed and gate nothing. The logic and flow rows run once, at tt.

The view says what a figure was simulated on. "extracted" is the stage with every listed cell as its
extracted netlist with the fingers merged, preamp, pa_cascode, out_match and decap with their wiring
resistance reduced per net (see the README, "Extraction"). The run's values.csv labels these rows
"configured", and the view is read from the cells that each run folder simulated. "model" is the
real-number model, "RTL" the envelope interface's bench and "flow" its OpenROAD flow.

<!-- generated: results -->
Generated by `make datasheet RUN=... COMMIT=163efd9` (tools/datasheet.py) from the run of `signoff run signoff/polar_pa.toml` on commit 163efd9, in build/signoff/polar_pa of that checkout.

| row | limit | tt | worst | at | view |
|---|---|---|---|---|---|
| pout | >= -2 dBm | 0.676 dBm | -1.17 dBm | ss_hot | extracted |
| efficiency | >= 10% | 24.2% | 20.5% | ss_hot | extracted |
| inl | <= 0.75 LSB | 0.230 LSB (no mismatch) | 0.390 LSB | tt, mismatch sample 7 | extracted |
| inl_corners | <= 0.75 LSB | 0.230 LSB | 0.373 LSB | ss_hot | extracted |
| envelope_bw | >= 3 MHz | 10.6 MHz | 8.70 MHz | ff_hot | extracted |
| ls_phase_margin | >= 55 deg | 62.4 deg | 62.4 deg | tt | extracted |
| supply_power | <= 10 mW, tt only | 4.84 mW | 4.84 mW | tt | extracted |
| model_match | <= 0.5 dB | 0.0194 dB | 0.0845 dB | ff_hot | model |
| ampm (stretch) | <= 10 deg | 5.26 deg | 5.90 deg | ff_cold | extracted |
| model_evm (stretch) | <= 5% | 2.28% | 2.55% | ff_hot | model |
| function_tt | >= 15, tt only | 15 | 15 | tt | extracted |
| function | >= 15 | 15 | 15 | all | extracted |
| preamp_phase_margin | >= 45 deg | 89.4 deg | 87.4 deg | ss_cold | extracted |
| startup | <= 5 us | 0.122 us | 0.127 us | ss_hot | extracted |
| logic_bench | <= 0, tt only | 0 | 0 | tt | RTL |
| logic_reset | <= 0, tt only | 0 | 0 | tt | RTL |
| setup_slack | >= 0 ns, tt only | 65.6 ns | 65.6 ns | tt | flow |
| hold_slack | >= 0 ns, tt only | 0.0967 ns | 0.0967 ns | tt | flow |
| route_violations | <= 0, tt only | 0 | 0 | tt | flow |
| stress (project) | <= 1.6 V | 1.20 V | 1.46 V | ff_cold | extracted |
| stress_package (project) | <= 1.6 V | 1.21 V | 1.36 V | ff_cold | extracted |
| ampm_pd (project) | <= 3 deg | 0.191 deg | 1.65 deg | ff_cold | extracted |
| pout_package (project) | >= -2 dBm | 0.494 dBm | -1.35 dBm | ss_hot | extracted |
| startup_op (project) | <= 0.5 LSB | 0.00000703 LSB | 0.0000193 LSB | ff_cold | extracted |
| walk_settle (project) | <= 80 ns | 57.7 ns | 66.7 ns | ff_hot | extracted |
| walk_mid (project) | >= 2 | 2 | 2 | all | extracted |
| mn_15 (stretch) | <= 0.5 | 0.432 (no mismatch) | 0.489 | tt, mismatch sample 10 | extracted |
| mn_15_corners (stretch) | <= 0.5 | 0.432 | 0.437 | ff_cold | extracted |
| m1_margin (stretch) | >= 0 mV | 45.0 mV | 31.7 mV | ff_cold | extracted |
| m2_margin (stretch) | >= 0 mV | 151 mV | 136 mV | ff_hot | extracted |
| m4_margin (stretch) | >= 0 mV | 235 mV | 50.1 mV | ss_hot | extracted |
| mirror_margin (stretch) | >= 0 mV | 255 mV | 75.8 mV | ss_hot | extracted |
| conduction (stretch) | <= 180 deg | 159 deg | 163 deg | ss_cold | extracted |
| rail_ripple (stretch) | <= 100 mV | 41.3 mV | 57.4 mV | ff_cold | extracted |
| vdb (stretch) | <= 1.6 V | 1.94 V | 2.29 V | ff_cold | extracted |
| h2 (stretch) | <= -30 dBc | -18.9 dBc | -16.9 dBc | ss_hot | extracted |
| h3 (stretch) | <= -30 dBc | -20.9 dBc | -19.9 dBc | ss_cold | extracted |
| model_codes (project) | <= 0.5 dB | 0.0285 dB | 0.109 dB | ff_hot | model |
| model_step (project) | <= 20 ns | 2.80 ns | 11.5 ns | ss_hot | model |
| model_steps (project) | >= 0.5 LSB | 0.971 LSB | 0.910 LSB | ss_hot | model |
<!-- end generated: results -->

## Phase predistortion

The output phase falls by about 17 deg from code 15 to code 0 at tt, most of it below code 4 (the
codes bench on commit ed8d155). With the default words on the carrier the residual spread over all
sixteen codes is the ampm_pd row. The table below gives each
corner's figures from the run behind the results: the stage's own AM-PM, the residual with the tt
table, the walk's largest phase error once a step of more than one code has settled (the walk's
carrier follows env_if's phase output), the model's EVM with and without the table, and the model
against the transistors. The AM-PM figures are on the extracted stage, the EVM and agreement
figures on the model.

<!-- generated: predistortion -->
Generated by `make datasheet RUN=... COMMIT=163efd9` (tools/datasheet.py) from the run of `signoff run signoff/polar_pa.toml` on commit 163efd9, in build/signoff/polar_pa of that checkout.

| corner | AM-PM, codes 0 to 15, no predistortion (deg) | ampm, codes 4 to 15, no predistortion (deg) | ampm_pd, codes 0 to 15, default words (deg) | walk, largest phase error after a large step (deg) | model EVM, default words (%) | model EVM, no predistortion (%) | model against transistors, worst code (dB) | model against transistors, 0-to-15 settling (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 17.2 | 5.26 | 0.191 | 3.01 | 2.28 | 2.37 | 0.0285 | 2.80 |
| ss_cold | 18.5 | 5.36 | 1.35 | 2.60 | 2.05 | 2.13 | 0.0767 | 7.42 |
| ss_hot | 16.0 | 4.61 | 1.29 | 4.22 | 2.43 | 2.49 | 0.00725 | 11.5 |
| ff_cold | 18.9 | 5.90 | 1.65 | 1.92 | 2.21 | 2.31 | 0.0357 | 0.289 |
| ff_hot | 17.4 | 5.51 | 0.384 | 2.18 | 2.55 | 2.64 | 0.109 | 0.00574 |
<!-- end generated: predistortion -->

## Harmonics

The output network is a high-pass L-match (a shunt coil at the drain and a series capacitor to
rfout), so the drain's harmonics reach the load. The stretch rows h2 and h3 bound them by a goal of
-30 dBc, which they miss (doc/design_notes.md, "Harmonics at rfout and a capacitive tap", and doc/harmonics.md). An off-chip filter in the
antenna's match must take them down. Code 15, extracted, from the pout and pout_package benches:

<!-- generated: harmonics -->
Generated by `make datasheet RUN=... COMMIT=163efd9` (tools/datasheet.py) from the run of `signoff run signoff/polar_pa.toml` on commit 163efd9, in build/signoff/polar_pa of that checkout.

| corner | H2, ideal rails (dBc) | H3, ideal rails (dBc) | H2, package rails (dBc) | H3, package rails (dBc) |
|---|---|---|---|---|
| tt | -18.9 | -20.9 | -16.9 | -19.0 |
| ss_cold | -20.0 | -19.9 | -18.2 | -17.8 |
| ss_hot | -16.9 | -23.0 | -15.2 | -20.8 |
| ff_cold | -19.7 | -20.1 | -17.6 | -18.6 |
| ff_hot | -17.5 | -22.3 | -15.6 | -21.1 |
<!-- end generated: harmonics -->

## Device stress

The kit's model cards flag V_GS, V_GD, V_DS and V_DB above 1.6 V, and the project's stress rows hold
the first three at 1.6 V for every device on the carrier path, with the die on ideal rails (stress)
and on package rails (stress_package). The peaks below are the highest over the five corners at
code 15, from the pout and pout_package benches of the run behind the results (extracted).

<!-- generated: stress -->
Generated by `make datasheet RUN=... COMMIT=163efd9` (tools/datasheet.py) from the run of `signoff run signoff/polar_pa.toml` on commit 163efd9, in build/signoff/polar_pa of that checkout.

| device | V_GS | V_GD | V_DS |
|---|---|---|---|
| preamplifier NMOS | 0.964 V (ff_cold, package) | 1.033 V (ff_hot, package) | 1.329 V (ff_cold, package) |
| preamplifier PMOS | 1.014 V (ss_cold, package) | 1.199 V (ff_hot) | 1.323 V (ff_cold) |
| M_O1 | 1.029 V (ff_cold, package) | 1.225 V (ff_hot) | 1.034 V (ff_cold) |
| M_O2 | 0.860 V (ss_cold) | 1.463 V (ff_cold) | 1.255 V (ff_cold) |

V_DB of M_O2 peaks at 2.289 V at ff_cold on ideal rails and 2.241 V at ff_cold on package rails.
<!-- end generated: stress -->

M_O2's drain swings above vdd, so its drain junction sees more than the kit's 1.6 V and, at the fast
corners, more than the 2.0 V BVDSS minimum of the SG13G2 process specification. The stretch row vdb
prints it, and it stands as an open item (signoff/pending).

## Package condition

pout_package feeds the die through 1 nH and 0.1 ohm in vdd and in vss, a bond wire and pad each,
with the IP's own 19.5 pF decap across the die rails. At code 15, extracted:

<!-- generated: package -->
Generated by `make datasheet RUN=... COMMIT=163efd9` (tools/datasheet.py) from the run of `signoff run signoff/polar_pa.toml` on commit 163efd9, in build/signoff/polar_pa of that checkout.

| corner | pout, ideal rails (dBm) | pout_package (dBm) | die rail ripple (mV peak to peak) | stress_package (V) |
|---|---|---|---|---|
| tt | 0.676 | 0.494 | 41.3 | 1.21 |
| ss_cold | -0.308 | -0.466 | 30.9 | 1.11 |
| ss_hot | -1.17 | -1.35 | 28.6 | 1.08 |
| ff_cold | 1.93 | 1.78 | 57.4 | 1.36 |
| ff_hot | 1.25 | 1.04 | 53.2 | 1.34 |
<!-- end generated: package -->

## Plots

Every plot is drawn from the records of the same run as the results. The codes bench runs each code as
its own 16 ns transient from its operating point, and the amplitude and phase are taken over its last
ten carrier periods. The walk bench runs the whole stage with the carrier on while env_if steps the
DAC through codes 0 to 15, then 0, 15, 7, 8 and 7, one code every 100 ns from 30 ns. In the first
sample env_if holds code 9 off the DAC with tx_en low, and the second code 0 comes from rst_n
asserted just after its clock edge.

<!-- generated: plots -->
Generated by `make datasheet RUN=... COMMIT=163efd9` (tools/datasheet.py) from the run of `signoff run signoff/polar_pa.toml` on commit 163efd9, in build/signoff/polar_pa of that checkout.

![Amplitude and efficiency against code](datasheet_codes.png)

Output amplitude at the carrier into 50 ohm against the code, over the last 10 periods of each code's record, and overall efficiency, the carrier power over the supply power from i(vdd) over the same periods (preamplifier and bias included). Codes bench, extracted, from `signoff run signoff/polar_pa.toml` on commit 163efd9.

![AM-PM before and after predistortion](datasheet_ampm.png)

Output phase of each code less that of code 15, same records. On the left the stage's own AM-PM (the phase at rfout less the phase word that the carrier was given), whose spread over codes 4 to 15 is the ampm row. On the right the phase at rfout with every code's default word applied to the carrier, whose spread over all sixteen codes is the ampm_pd row. Codes bench, extracted, from `signoff run signoff/polar_pa.toml` on commit 163efd9.

![Envelope walk](datasheet_walk.png)

Amplitude of every carrier cycle through the walk bench's code sequence. Walk bench, extracted, from `signoff run signoff/polar_pa.toml` on commit 163efd9.

![Level-shifter phase margin](datasheet_margin.png)

Phase margin of the level-shifter loop against the code, from the Tian probe's return ratio. The dashed line is the specification's limit. Loop bench, extracted, from `signoff run signoff/polar_pa.toml` on commit 163efd9.

![The drawn leaves](layout.png)

From left: env_dac, fb_pair, lvl_shift, pa_cascode, preamp, out_match and decap, drawn from the built GDS by `make picture`.
<!-- end generated: plots -->

## Regenerating

The tables and plots between the generated markers come from one whole sign-off run's folder:

    signoff run signoff/polar_pa.toml
    make datasheet RUN=build/signoff/polar_pa COMMIT=<commit of the run>

The text outside the markers is kept as written. The plots need matplotlib
(`python3 -m pip install matplotlib`).

## Appendix: model tables

The real-number model of the amplitude path takes these tables from block simulations at each corner:
the cascode gate voltage for each code, the output amplitude and phase against that voltage, and a
first-order envelope pole with the slew limit of vg.

<!-- generated: model -->
Generated by `make datasheet RUN=... COMMIT=163efd9` (tools/datasheet.py) from the run of `signoff run signoff/polar_pa.toml` on commit 163efd9, in build/signoff/polar_pa of that checkout.

Envelope pole and slew limit:

| corner | pole (ns) | slew (V/us) |
|---|---|---|
| tt | 15.0 | 24.2 |
| ss_cold | 11.6 | 21.4 |
| ss_hot | 13.7 | 21.4 |
| ff_cold | 14.7 | 27.8 |
| ff_hot | 18.3 | 27.2 |

Cascode gate vg (V) for each code:

| code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 0.510 | 0.609 | 0.522 | 0.488 | 0.392 |
| 1 | 0.553 | 0.648 | 0.569 | 0.529 | 0.441 |
| 2 | 0.584 | 0.677 | 0.603 | 0.559 | 0.475 |
| 3 | 0.610 | 0.701 | 0.631 | 0.583 | 0.504 |
| 4 | 0.633 | 0.722 | 0.656 | 0.605 | 0.529 |
| 5 | 0.655 | 0.742 | 0.679 | 0.626 | 0.553 |
| 6 | 0.675 | 0.761 | 0.701 | 0.645 | 0.575 |
| 7 | 0.694 | 0.779 | 0.722 | 0.663 | 0.596 |
| 8 | 0.713 | 0.797 | 0.743 | 0.681 | 0.617 |
| 9 | 0.731 | 0.814 | 0.763 | 0.699 | 0.638 |
| 10 | 0.749 | 0.831 | 0.783 | 0.717 | 0.658 |
| 11 | 0.768 | 0.849 | 0.802 | 0.735 | 0.678 |
| 12 | 0.786 | 0.866 | 0.822 | 0.753 | 0.698 |
| 13 | 0.805 | 0.883 | 0.841 | 0.771 | 0.719 |
| 14 | 0.823 | 0.900 | 0.861 | 0.790 | 0.739 |
| 15 | 0.842 | 0.918 | 0.880 | 0.808 | 0.759 |

Amplitude at rfout and phase against vg at tt:

| vg (V) | amplitude (mV peak) | phase (deg) |
|---|---|---|
| 0.510 | 44.8 | -123.0 |
| 0.526 | 53.1 | -120.3 |
| 0.543 | 62.4 | -118.1 |
| 0.559 | 72.6 | -116.3 |
| 0.576 | 83.8 | -114.8 |
| 0.593 | 95.9 | -113.5 |
| 0.609 | 108.8 | -112.4 |
| 0.626 | 122.5 | -111.5 |
| 0.643 | 137.1 | -110.6 |
| 0.659 | 152.2 | -109.9 |
| 0.676 | 168.1 | -109.3 |
| 0.692 | 184.4 | -108.7 |
| 0.709 | 201.2 | -108.2 |
| 0.726 | 218.3 | -107.8 |
| 0.742 | 235.7 | -107.5 |
| 0.759 | 253.3 | -107.1 |
| 0.775 | 271.0 | -106.9 |
| 0.792 | 288.8 | -106.6 |
| 0.809 | 306.5 | -106.4 |
| 0.825 | 324.0 | -106.1 |
| 0.842 | 340.9 | -105.9 |

Amplitude at rfout and phase against vg at ss_cold:

| vg (V) | amplitude (mV peak) | phase (deg) |
|---|---|---|
| 0.609 | 36.4 | -138.0 |
| 0.624 | 43.9 | -135.0 |
| 0.640 | 52.4 | -132.6 |
| 0.655 | 61.8 | -130.6 |
| 0.671 | 72.1 | -129.0 |
| 0.686 | 83.3 | -127.6 |
| 0.702 | 95.2 | -126.5 |
| 0.717 | 107.9 | -125.5 |
| 0.732 | 121.2 | -124.6 |
| 0.748 | 135.1 | -123.9 |
| 0.763 | 149.6 | -123.2 |
| 0.779 | 164.5 | -122.7 |
| 0.794 | 179.8 | -122.2 |
| 0.810 | 195.4 | -121.7 |
| 0.825 | 211.3 | -121.4 |
| 0.841 | 227.3 | -121.1 |
| 0.856 | 243.4 | -120.7 |
| 0.872 | 259.5 | -120.5 |
| 0.887 | 275.6 | -120.3 |
| 0.902 | 291.6 | -120.1 |
| 0.918 | 307.3 | -119.9 |

Amplitude at rfout and phase against vg at ss_hot:

| vg (V) | amplitude (mV peak) | phase (deg) |
|---|---|---|
| 0.522 | 36.9 | -137.1 |
| 0.540 | 43.9 | -134.5 |
| 0.558 | 51.8 | -132.4 |
| 0.576 | 60.4 | -130.7 |
| 0.594 | 69.8 | -129.3 |
| 0.612 | 79.9 | -128.1 |
| 0.630 | 90.7 | -127.1 |
| 0.648 | 102.1 | -126.2 |
| 0.666 | 114.1 | -125.4 |
| 0.683 | 126.5 | -124.8 |
| 0.701 | 139.4 | -124.2 |
| 0.719 | 152.6 | -123.7 |
| 0.737 | 166.1 | -123.3 |
| 0.755 | 179.9 | -122.9 |
| 0.773 | 193.8 | -122.5 |
| 0.791 | 207.7 | -122.3 |
| 0.809 | 221.6 | -122.0 |
| 0.827 | 235.5 | -121.8 |
| 0.844 | 249.4 | -121.6 |
| 0.862 | 263.0 | -121.5 |
| 0.880 | 276.3 | -121.3 |

Amplitude at rfout and phase against vg at ff_cold:

| vg (V) | amplitude (mV peak) | phase (deg) |
|---|---|---|
| 0.488 | 51.7 | -109.0 |
| 0.504 | 61.3 | -106.1 |
| 0.520 | 72.1 | -103.7 |
| 0.536 | 83.9 | -101.7 |
| 0.552 | 96.9 | -100.0 |
| 0.568 | 111.0 | -98.6 |
| 0.584 | 126.1 | -97.4 |
| 0.600 | 142.1 | -96.3 |
| 0.616 | 159.1 | -95.5 |
| 0.632 | 176.7 | -94.7 |
| 0.648 | 195.2 | -94.0 |
| 0.664 | 214.2 | -93.4 |
| 0.680 | 233.7 | -92.9 |
| 0.696 | 253.6 | -92.4 |
| 0.712 | 273.9 | -92.0 |
| 0.728 | 294.3 | -91.7 |
| 0.744 | 314.9 | -91.4 |
| 0.760 | 335.4 | -91.1 |
| 0.776 | 355.6 | -90.8 |
| 0.792 | 375.4 | -90.5 |
| 0.808 | 394.1 | -90.3 |

Amplitude at rfout and phase against vg at ff_hot:

| vg (V) | amplitude (mV peak) | phase (deg) |
|---|---|---|
| 0.392 | 50.8 | -107.7 |
| 0.410 | 59.9 | -105.0 |
| 0.429 | 70.0 | -102.9 |
| 0.447 | 81.0 | -101.1 |
| 0.466 | 93.0 | -99.6 |
| 0.484 | 105.9 | -98.2 |
| 0.502 | 119.7 | -97.1 |
| 0.521 | 134.2 | -96.1 |
| 0.539 | 149.6 | -95.3 |
| 0.557 | 165.6 | -94.5 |
| 0.576 | 182.2 | -93.9 |
| 0.594 | 199.4 | -93.3 |
| 0.612 | 217.1 | -92.8 |
| 0.631 | 235.0 | -92.3 |
| 0.649 | 253.3 | -91.9 |
| 0.667 | 271.7 | -91.6 |
| 0.686 | 290.2 | -91.2 |
| 0.704 | 308.6 | -91.0 |
| 0.722 | 326.8 | -90.7 |
| 0.741 | 344.5 | -90.4 |
| 0.759 | 361.6 | -90.2 |
<!-- end generated: model -->
