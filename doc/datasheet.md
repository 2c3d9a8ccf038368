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
Generated by `make datasheet RUN=/tmp/ci2/build/signoff/polar_pa COMMIT=a7e4767` (tools/datasheet.py) from the run of `signoff run signoff/polar_pa.toml` on commit a7e4767, in /tmp/ci2/build/signoff/polar_pa.

| row | limit | tt | worst | at | view |
|---|---|---|---|---|---|
| pout | >= -2 dBm | 1.10 dBm | -0.774 dBm | ss_hot | extracted |
| efficiency | >= 10% | 26.0% | 21.8% | ss_hot | extracted |
| inl | <= 0.75 LSB | 0.184 LSB (no mismatch) | 0.297 LSB | tt, mismatch sample 9 | extracted |
| envelope_bw | >= 3 MHz | 10.6 MHz | 8.70 MHz | ff_hot | extracted |
| ls_phase_margin | >= 55 deg | 62.1 deg | 62.1 deg | tt | extracted |
| supply_power | <= 10 mW, tt only | 4.97 mW | 4.97 mW | tt | extracted |
| model_match | <= 0.5 dB | 0.111 dB | 0.175 dB | ff_hot | model |
| ampm (stretch) | <= 10 deg | 5.41 deg | 6.15 deg | ff_cold | extracted |
| model_evm (stretch) | <= 5% | 1.99% | 2.19% | ff_hot | model |
| function_tt | >= 15, tt only | 15 | 15 | tt | extracted |
| function | >= 15 | 15 | 15 | all | extracted |
| preamp_phase_margin | >= 45 deg | 91.0 deg | 89.1 deg | ss_cold | extracted |
| startup | <= 5 us | 0.122 us | 0.126 us | ss_hot | extracted |
| logic_bench | <= 0, tt only | 0 | 0 | tt | RTL |
| logic_reset | <= 0, tt only | 0 | 0 | tt | RTL |
| setup_slack | >= 0 ns, tt only | 68.5 ns | 68.5 ns | tt | flow |
| hold_slack | >= 0 ns, tt only | 0.104 ns | 0.104 ns | tt | flow |
| route_violations | <= 0, tt only | 0 | 0 | tt | flow |
| stress (project) | <= 1.65 V | 1.09 V | 1.48 V | ff_cold | extracted |
| walk_settle (project) | <= 80 ns | 57.7 ns | 66.3 ns | ff_hot | extracted |
| walk_mid (project) | >= 2 | 2 | 2 | all | extracted |
| mn_15 (stretch) | <= 0.5 | 0.405 (no mismatch) | 0.475 | tt, mismatch sample 16 | extracted |
| m1_margin (stretch) | >= 0 mV | 45.0 mV | 31.7 mV | ff_cold | extracted |
| m2_margin (stretch) | >= 0 mV | 151 mV | 136 mV | ff_hot | extracted |
| m4_margin (stretch) | >= 0 mV | 235 mV | 50.1 mV | ss_hot | extracted |
| mirror_margin (stretch) | >= 0 mV | 255 mV | 75.8 mV | ss_hot | extracted |
| conduction (stretch) | <= 180 deg | 159 deg | 163 deg | ss_cold | extracted |
| model_steps (project) | >= 0.5 LSB | 0.966 LSB | 0.920 LSB | ff_hot | model |
<!-- end generated: results -->

## Plots

Every plot is drawn from the records of the same run as the results. The codes bench runs each code as
its own 16 ns transient from its operating point, and the amplitude and phase are taken over its last
ten carrier periods. The walk bench runs the whole stage with the carrier on while env_if steps the
DAC through codes 0 to 15, then 0, 15, 7, 8 and 7, one code every 100 ns from 30 ns. In the first
sample env_if holds code 9 off the DAC with tx_en low, and the second code 0 comes from rst_n
asserted just after its clock edge.

<!-- generated: plots -->
Generated by `make datasheet RUN=/tmp/ci2/build/signoff/polar_pa COMMIT=a7e4767` (tools/datasheet.py) from the run of `signoff run signoff/polar_pa.toml` on commit a7e4767, in /tmp/ci2/build/signoff/polar_pa.

![Amplitude and efficiency against code](datasheet_codes.png)

Output amplitude at the carrier into 50 ohm against the code, over the last 10 periods of each code's record, and overall efficiency, the carrier power over the supply power from i(vdd) over the same periods (preamplifier and bias included). Codes bench, extracted, from `signoff run signoff/polar_pa.toml` on commit a7e4767.

![AM-PM](datasheet_ampm.png)

Output phase of each code less that of code 15, same records. The ampm row takes the spread over codes 4 to 15. Codes bench, extracted, from `signoff run signoff/polar_pa.toml` on commit a7e4767.

![Envelope walk](datasheet_walk.png)

Amplitude of every carrier cycle through the walk bench's code sequence. Walk bench, extracted, from `signoff run signoff/polar_pa.toml` on commit a7e4767.

![Level-shifter phase margin](datasheet_margin.png)

Phase margin of the level-shifter loop against the code, from the Tian probe's return ratio. The dashed line is the specification's limit. Loop bench, extracted, from `signoff run signoff/polar_pa.toml` on commit a7e4767.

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
Generated by `make datasheet RUN=/tmp/ci2/build/signoff/polar_pa COMMIT=a7e4767` (tools/datasheet.py) from the run of `signoff run signoff/polar_pa.toml` on commit a7e4767, in /tmp/ci2/build/signoff/polar_pa.

Envelope pole and slew limit:

| corner | pole (ns) | slew (V/us) |
|---|---|---|
| tt | 15.0 | 24.2 |
| ss_cold | 11.6 | 21.5 |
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
| 0.510 | 45.2 | -117.0 |
| 0.526 | 53.7 | -114.3 |
| 0.543 | 63.2 | -112.2 |
| 0.559 | 73.7 | -110.4 |
| 0.576 | 85.2 | -108.9 |
| 0.593 | 97.7 | -107.7 |
| 0.609 | 111.1 | -106.6 |
| 0.626 | 125.4 | -105.6 |
| 0.643 | 140.5 | -104.8 |
| 0.659 | 156.2 | -104.1 |
| 0.676 | 172.7 | -103.4 |
| 0.692 | 189.7 | -102.9 |
| 0.709 | 207.3 | -102.4 |
| 0.726 | 225.3 | -102.0 |
| 0.742 | 243.6 | -101.6 |
| 0.759 | 262.1 | -101.2 |
| 0.775 | 280.7 | -100.9 |
| 0.792 | 299.4 | -100.6 |
| 0.809 | 318.1 | -100.4 |
| 0.825 | 336.5 | -100.1 |
| 0.842 | 354.4 | -99.9 |

Amplitude at rfout and phase against vg at ss_cold:

| vg (V) | amplitude (mV peak) | phase (deg) |
|---|---|---|
| 0.609 | 36.6 | -132.4 |
| 0.624 | 44.3 | -129.4 |
| 0.640 | 53.0 | -127.1 |
| 0.655 | 62.7 | -125.1 |
| 0.671 | 73.3 | -123.5 |
| 0.686 | 84.9 | -122.2 |
| 0.702 | 97.3 | -121.0 |
| 0.717 | 110.4 | -120.0 |
| 0.732 | 124.3 | -119.2 |
| 0.748 | 138.8 | -118.4 |
| 0.763 | 154.0 | -117.8 |
| 0.779 | 169.6 | -117.2 |
| 0.794 | 185.7 | -116.7 |
| 0.810 | 202.1 | -116.3 |
| 0.825 | 218.7 | -115.9 |
| 0.841 | 235.6 | -115.6 |
| 0.856 | 252.7 | -115.3 |
| 0.872 | 269.8 | -115.0 |
| 0.887 | 286.9 | -114.8 |
| 0.902 | 303.8 | -114.6 |
| 0.918 | 320.4 | -114.3 |

Amplitude at rfout and phase against vg at ss_hot:

| vg (V) | amplitude (mV peak) | phase (deg) |
|---|---|---|
| 0.522 | 37.1 | -131.5 |
| 0.540 | 44.3 | -128.9 |
| 0.558 | 52.3 | -126.8 |
| 0.576 | 61.2 | -125.2 |
| 0.594 | 70.8 | -123.8 |
| 0.612 | 81.3 | -122.6 |
| 0.630 | 92.4 | -121.7 |
| 0.648 | 104.2 | -120.8 |
| 0.666 | 116.6 | -120.1 |
| 0.683 | 129.6 | -119.4 |
| 0.701 | 143.0 | -118.8 |
| 0.719 | 156.8 | -118.3 |
| 0.737 | 171.0 | -117.9 |
| 0.755 | 185.3 | -117.5 |
| 0.773 | 199.9 | -117.2 |
| 0.791 | 214.6 | -116.8 |
| 0.809 | 229.3 | -116.6 |
| 0.827 | 244.0 | -116.4 |
| 0.844 | 258.7 | -116.2 |
| 0.862 | 273.1 | -116.0 |
| 0.880 | 287.2 | -115.8 |

Amplitude at rfout and phase against vg at ff_cold:

| vg (V) | amplitude (mV peak) | phase (deg) |
|---|---|---|
| 0.488 | 52.3 | -102.6 |
| 0.504 | 62.2 | -99.7 |
| 0.520 | 73.2 | -97.4 |
| 0.536 | 85.4 | -95.4 |
| 0.552 | 98.9 | -93.7 |
| 0.568 | 113.4 | -92.3 |
| 0.584 | 129.0 | -91.1 |
| 0.600 | 145.7 | -90.1 |
| 0.616 | 163.3 | -89.2 |
| 0.632 | 181.8 | -88.4 |
| 0.648 | 201.0 | -87.7 |
| 0.664 | 220.9 | -87.1 |
| 0.680 | 241.3 | -86.6 |
| 0.696 | 262.2 | -86.1 |
| 0.712 | 283.4 | -85.7 |
| 0.728 | 304.9 | -85.3 |
| 0.744 | 326.4 | -84.9 |
| 0.760 | 347.9 | -84.6 |
| 0.776 | 369.2 | -84.3 |
| 0.792 | 389.9 | -84.0 |
| 0.808 | 409.4 | -83.8 |

Amplitude at rfout and phase against vg at ff_hot:

| vg (V) | amplitude (mV peak) | phase (deg) |
|---|---|---|
| 0.392 | 51.4 | -101.2 |
| 0.411 | 60.7 | -98.6 |
| 0.429 | 71.0 | -96.5 |
| 0.447 | 82.3 | -94.7 |
| 0.466 | 94.7 | -93.2 |
| 0.484 | 108.0 | -91.9 |
| 0.502 | 122.2 | -90.8 |
| 0.521 | 137.3 | -89.8 |
| 0.539 | 153.1 | -88.9 |
| 0.557 | 169.8 | -88.2 |
| 0.576 | 187.2 | -87.5 |
| 0.594 | 205.1 | -86.9 |
| 0.612 | 223.4 | -86.4 |
| 0.631 | 242.2 | -86.0 |
| 0.649 | 261.3 | -85.6 |
| 0.667 | 280.5 | -85.2 |
| 0.686 | 299.8 | -84.8 |
| 0.704 | 319.1 | -84.5 |
| 0.722 | 338.1 | -84.2 |
| 0.741 | 356.7 | -84.0 |
| 0.759 | 374.5 | -83.7 |
<!-- end generated: model -->
