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

The blocks are hand-written SPICE subcircuits under ip/. env_dac, fb_pair, lvl_shift and pa_cascode are
drawn (0.0149 mm2 of drawn core), and preamp and out_match are not.

## Pins

| pin | direction | level | range |
|---|---|---|---|
| vdd | supply | DC | 1.08 to 1.32 V, 1.20 V typical, one supply for every block |
| vss | ground | 0 V | |
| rfin | input | RF carrier, AC-coupled through 1.02 pF | 2.44 GHz, 0.4 V peak from a 50 ohm source |
| rfout | output | RF carrier, AC-coupled through 0.62 pF | into 50 ohm to vss |
| ibias | input | reference current I_B, sourced into the pin | 17 uA, 15.3 to 18.7 uA at the crossings |
| d0..d3 | input | envelope code, CMOS levels (0 V and vdd), d0 is the LSB | codes 0 to 15, from env_if (the walk) or through 50 ohm with 200 ps edges (the other benches) |

Code 0 is not off. A keep-alive current holds the level-shifter loop closed at code 0, so the stage
gives a small floor amplitude there and the step to code 1 starts from a settled loop.

## Envelope interface

The code reaches d0..d3 through env_if (rtl/env_if.sv), a 4-bit register on the envelope clock, so
the four DAC bits switch together once a sample. It is synthesised and routed by the stock OpenROAD
flow on the kit's standard cells (doc/env_if.md).

| pin | direction | function |
|---|---|---|
| clk | input | envelope clock, 10 MHz |
| rst_n | input | asynchronous reset, active low, holds d at code 0 |
| tx_en | input | transmit enable, sampled on the rising edge; low loads code 0 |
| code[3:0] | input | envelope code from the baseband, set up 70 ns before the edge, no hold time |
| d[3:0] | output | to d0..d3 of polar_pa, valid 0.4 ns after the rising edge |

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 1.08 to 1.32 V, 1.20 V typical |
| temperature | -40 to 105 C, 27 C typical |
| carrier at rfin | 2.44 GHz sine, 0.4 V peak behind 50 ohm |
| reference current I_B | 17 uA behind 50 ohm |
| envelope code | 4 bits, 200 ps edges, one code every 100 ns (10 MS/s) |
| load | 50 ohm from rfout to vss |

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

The view says what a figure was simulated on. "extracted" is the stage with env_dac, fb_pair, lvl_shift
and pa_cascode as their extracted netlists with the fingers merged, while preamp and out_match stay on
their schematics because they are not drawn. The run's values.csv labels these rows "schematic" for that
reason, so the view is read from the cells that each run folder simulated. "model" is the real-number
model, "RTL" the envelope interface's bench and "flow" its OpenROAD flow.

<!-- generated: results -->
Generated by `make datasheet RUN=/tmp/ci/build/signoff/polar_pa COMMIT=dcf3bed` (tools/datasheet.py) from the run of `signoff run signoff/polar_pa.toml` on commit dcf3bed, in /tmp/ci/build/signoff/polar_pa.

| row | limit | tt | worst | at | view |
|---|---|---|---|---|---|
| pout | >= -2 dBm | 1.10 dBm | -0.749 dBm | ss_hot | extracted |
| efficiency | >= 10% | 25.5% | 21.6% | ff_hot | extracted |
| inl | <= 0.75 LSB | 0.189 LSB (no mismatch) | 0.354 LSB | tt, mismatch sample 7 | extracted |
| envelope_bw | >= 3 MHz | 10.6 MHz | 8.70 MHz | ff_hot | extracted |
| ls_phase_margin | >= 55 deg | 62.1 deg | 62.1 deg | tt | extracted |
| supply_power | <= 10 mW, tt only | 5.06 mW | 5.06 mW | tt | extracted |
| model_match | <= 0.5 dB | not measured | not measured | not measured | model |
| ampm (stretch) | <= 10 deg | 5.94 deg | 7.34 deg | ff_hot | extracted |
| model_evm (stretch) | <= 5% | not measured | not measured | not measured | model |
| function_tt | >= 15, tt only | 15 | 15 | tt | extracted |
| function | >= 15 | 15 | 15 | all | extracted |
| preamp_phase_margin | >= 45 deg | 89.7 deg | 80.2 deg | ss_cold | extracted |
| startup | <= 5 us | 0.0895 us | 0.0903 us | ff_hot | extracted |
| logic_bench | <= 0, tt only | not measured | not measured | not measured | RTL |
| logic_reset | <= 0, tt only | not measured | not measured | not measured | RTL |
| setup_slack | >= 0 ns, tt only | not measured | not measured | not measured | flow |
| hold_slack | >= 0 ns, tt only | not measured | not measured | not measured | flow |
| route_violations | <= 0, tt only | not measured | not measured | not measured | flow |
| stress (project) | <= 1.65 V | 1.09 V | 1.48 V | ff_cold | extracted |
| walk_settle (project) | <= 80 ns | 56.9 ns | 65.5 ns | ff_hot | extracted |
| walk_mid (project) | >= 2 | 2 | 2 | all | extracted |
| mn_15 (stretch) | <= 0.5 | 0.405 (no mismatch) | 0.476 | tt, mismatch sample 8 | extracted |
| m1_margin (stretch) | >= 0 mV | 45.0 mV | 31.7 mV | ff_cold | extracted |
| m2_margin (stretch) | >= 0 mV | 151 mV | 136 mV | ff_hot | extracted |
| m4_margin (stretch) | >= 0 mV | 235 mV | 50.1 mV | ss_hot | extracted |
| mirror_margin (stretch) | >= 0 mV | 255 mV | 75.8 mV | ss_hot | extracted |
| conduction (stretch) | <= 180 deg | 163 deg | 170 deg | ff_hot | extracted |
<!-- end generated: results -->

## Plots

Every plot is drawn from the records of the same run as the results. The codes bench runs each code as
its own 16 ns transient from its operating point, and the amplitude and phase are taken over its last
ten carrier periods. The walk bench runs the whole stage with the carrier on while env_if steps the
DAC through codes 0 to 15, then 0, 15, 7, 8 and 7, one code every 100 ns from 30 ns. In the first
sample env_if holds code 9 off the DAC with tx_en low, and the second code 0 comes from rst_n
asserted just after its clock edge.

<!-- generated: plots -->
Generated by `make datasheet RUN=/tmp/ci/build/signoff/polar_pa COMMIT=dcf3bed` (tools/datasheet.py) from the run of `signoff run signoff/polar_pa.toml` on commit dcf3bed, in /tmp/ci/build/signoff/polar_pa.

![Amplitude against code](datasheet_codes.png)

Output amplitude at the carrier into 50 ohm against the code, over the last 10 periods of each code's record. The run's codes bench kept no supply current, so efficiency per code is not measured in it. Codes bench, extracted, from `signoff run signoff/polar_pa.toml` on commit dcf3bed.

![AM-PM](datasheet_ampm.png)

Output phase of each code less that of code 15, same records. The ampm row takes the spread over codes 4 to 15. Codes bench, extracted, from `signoff run signoff/polar_pa.toml` on commit dcf3bed.

![Envelope walk](datasheet_walk.png)

Amplitude of every carrier cycle through the walk bench's code sequence. Walk bench, extracted, from `signoff run signoff/polar_pa.toml` on commit dcf3bed.

![Level-shifter phase margin](datasheet_margin.png)

Phase margin of the level-shifter loop against the code, from the Tian probe's return ratio. The dashed line is the specification's limit. Loop bench, extracted, from `signoff run signoff/polar_pa.toml` on commit dcf3bed.

![The four drawn leaves](layout.png)

From left: env_dac, fb_pair, lvl_shift and pa_cascode, drawn from the built GDS by `make picture`.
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
Generated by `make datasheet RUN=/tmp/ci/build/signoff/polar_pa COMMIT=dcf3bed` (tools/datasheet.py) from the run of `signoff run signoff/polar_pa.toml` on commit dcf3bed, in /tmp/ci/build/signoff/polar_pa.

The run has no model bench, so the model's tables are not measured in it.
<!-- end generated: model -->
