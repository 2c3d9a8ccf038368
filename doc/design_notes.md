# Design notes

Failures met while the stage was brought up, first at tt on the schematic and then over the corners
with the four leaves drawn, each with its cause and the fix that went in. The runs are the stage
benches unless a note says otherwise.

## vb sagged under the carrier

The first pout runs showed the code-15 amplitude falling from 307 mV to 233 mV within 100 ns, with vb
dropping by 0.2 V. The bias diode at vb sits at the far end of the 10 kohm gate resistor, and the part
of the carrier that leaks through the resistor was rectified by the diode. A 1 pF cap_cmim now
decouples vb at the diode end of the resistor (pa_cascode), and vb holds its operating point.

## First output power was -2.0 dBm

The first cut gave -2.0 dBm at code 15, on the row's limit with nothing left for layout. M_O1 was
too weak for the drive it got, so s2 rose to 76 mV at the pulse peak and took headroom from M_O2.
M_O1 went to 150 um, Cc to 1.73 pF so that 89% of the preamplifier swing reaches g1, the inverter to
32/80 um for sharper edges, and vb to about 0.56 V. pout now gives 0.81 dBm.

## Coil loss against pulse height

A larger pulse raises the output power but also the current in the coil, whose 10.6 ohm series loss
costs about 0.8 dB at code 15 (coil_loss_mw 0.35 mW against 1.20 mW delivered). The pulse was sized
for 0 dBm and more at tt instead of lowering the load. The drain load is about 270 ohm, from the
0.62 pF series capacitor and the coil. A higher load would raise the drain's peak at ff_cold, where
V_GD of M_O2 is the pair nearest the stress row's 1.6 V.

## Tank off tune

With 6.5 nH the output phase was 4 degrees off the expected value, because the drain's own
capacitance (about 63 fF with the wire estimate) had not been counted. The coil is now 6.9 nH.

## Drain overstress at ff_cold with vg forced

With vg forced to 0.85 V in an early block run at ff_cold, V_DS of M_O2 reached 1.77 V. With the real
bias loop vg falls at fast corners, and pout now prints each pair of M_O1 and M_O2 so that the
project's stress row judges it at every corner.

## Turn-off spike at s2

When M_O1 turns off, s2 dips to -86 mV for a few picoseconds through M_O1's gate-drain overlap. It
stays far from any junction's forward bias and was not changed.

## vg near the supply at ss_cold

In a block run at ss_cold, I_1 at code 15 reached 365 uA and vg 0.951 V, and M4 had -3 mV of
saturation margin. The DAC reference was cut to 3.6/4.6 of I_B and M4 doubled to 112/0.5 um.

## M1 out of saturation at code 0

At code 0 only the keep-alive current flows, and x fell 2 mV below M1's saturation voltage. M3 was
made 600/0.2 um, whose lower threshold lifts x. At tt M1 now has 7.5 mV of margin at code 0
(loop, ``m1_margin_mv_0``).

## Slow settling with a large capacitor at x

With 8 to 10 pF at x the upward steps settled in 124 to 228 ns, longer than a 100 ns sample. The
compensation capacitor is now 3 pF, which still gives 72.8 degrees of phase margin at tt.

## Return mirror moved vb

The first return mirror fed M2's current into the I_B input diode. That diode also sets vb and M4's
bias, so both would move with the code. The returned current now has its own NMOS diode and output device into the DAC reference.

## INL too high with k = 10

With the planned k = 10 (M = 1/60) the codes bench gave 0.47 LSB of INL, because M from eq. 9 covers
only the drain-swing compression (see the process port note). k was stepped down and set to 6, with
the DAC reference at 3.6/4.6 of I_B, which gives 0.13 LSB.

## Bench mistakes

Three bench mistakes cost runs. A `$code.txt` file name in an ngspice loop expands as a different
variable, so the codes bench writes `code_{$code}.txt`. The sign-off post command had `$SIGNOFF_DIR`
inside single quotes, where it was not expanded. The walk's first sample started at 0 ns instead of
after the 30 ns settling of the operating point, so every level was taken one sample late.

## Code-15 pulse spread 3.6 dB over the corners

The first cut gave 5.6 mA at ss_hot and 8.0 mA at ff_cold. An operating-point run at the three
corners showed that M_O2 did follow M1 (pulse over I_1 between 18.8 and 19.4), but I_1 itself ran
from 299 to 414 uA although I_B is fixed. Three causes added up. The DAC reference was mirrored from
I_B through devices of different finger widths (4.6 and 3.6 um), whose ratio moved with the corner.
Every NMOS mirror saw a V_DS set by the PMOS diode above it, and at 2 um length these devices still
change their current by 20 to 40% a volt. And M2's drain sat far from x (see the next note), so M
moved from 0.39 to 0.49 and the positive feedback amplified it. The mirrors are now counts of one
1u/2u unit with a low-voltage cascode each, the reference moves by less than 1% over the corners,
and I_1(15) runs from 347 to 402 uA on the extracted leaves. The replica of M_O1's drop in series with M1 then takes up what
is left from M_O1 being weaker when hot and at low supply.

## M2's drain far from x

M2's drain is the return mirror's diode, which sat 0.45 to 0.63 V above x at code 0 and up to 0.2 V
below it at code 15. At 0.13 um, M2's current per finger then ran from 2.0 to 0.93 times M1's. A
cascode on M2 with its gate on vg, 20/0.5 um so that its V_GS is close to M3's V_SG, now holds M2's
drain within -108 to +111 mV of x on the extracted leaves (loop, ``m2_offset_mv_<code>``), and M N
at code 15 stays between 0.396 and 0.410 over the corners. At code 15 at the slow corners the cascode runs into triode,
because the return diode cannot sit 0.1 V above x with 1.08 V of supply, but M2 keeps at least
136 mV of saturation margin at every corner.

## Conduction stayed above 180 degrees with vb under threshold

With vb forced 0.2 V under M_O1's threshold, M_O2 still conducted for 214 degrees. The waveforms
showed why. After M_O1 turned off, M_O1's falling gate held s2 down through its overlap capacitance,
and M_O2 kept drawing about 1 mA for another 60 ps. A 300 fF capacitor from the drain to s2 now
lifts s2 as the drain rises and cuts M_O2 off. Conduction then depends on the tank's phase, because
with an inductive drain the falling drain pulls s2 down before M_O1 turns on. The coil is tuned so
that the drain stays slightly capacitive at every corner, which gives 159 to 170 degrees.

## Lower vg by a longer cascode

To bring vg(15) under vdd - 0.15 V at ss_cold, M_O2 and M1 were tried at 0.16 and 0.2 um, where the
threshold is lower. vg fell by 37 mV, but vg at code 0 fell with it and M1 went 69 mV into triode at
code 0 at ff_hot. The devices stayed at 0.13 um. M1 got nine fingers instead of six and M_O2 237
instead of 146 at the same current density ratio, which lowers vg(15) to 0.918 V at ss_cold, and the
return mirror went to k = 4 to keep M = 1/36.

## A dead operating point in the cascode bias

The first cascode bias took its current from M4's reference, whose own current passed through a
cascode on that bias. That loop has a state with no current, and the extracted env_dac's own bench
found it at ss_cold: ibias rose to 6.4 V and the DAC gave 0.01 uA. A 12 kohm rppd in the I_B input
branch now makes the cascode bias from I_B itself, so there is no loop.

## Device probes do not survive extraction

Extraction renames the devices inside a leaf, so ``@n.xdut.xpa.xmo2...`` and the margins' probes
stopped the benches. pout and loop now read kit devices of the same size whose terminals copy the
probed device's node voltages, and codes reads I_1 and I_2 through 0 V sources at fb_pair's pins.
The replica's terminal current carries its own junction and overlap charge, which showed as a
conduction of 220 degrees; its channel current ``[ids]`` agrees with M_O2's own within 0.2 degrees
on the schematic. Only the d0 unit's drain has a name in the extracted env_dac, because the other
units of a bit can be swapped, so the DAC's margin is read on that unit.

## Magic extracts one device a finger

The extracted pa_cascode held 312 single-finger devices and lvl_shift 268, and pout ran 2.9 times
slower (26 s against 9 s at tt). tools/merge_fingers.py merges parallel fingers back into one
multi-finger device each, as the PCells draw them, and keeps every junction area and every wiring
capacitance. With the split form the stage gave 0.65 dB less at tt. A bench of 237 single-finger
devices against one device of 237 fingers shows the same drain current and about 25 fF more gate-drain
capacitance for the split form at 1 GHz, which detunes the drain. The merged form is the kit's model
of the device as drawn.

## Operating point convergence with M_O1 off

With vb under threshold, s2 floats at idle and gmin stepping failed at every operating point of the
schematic stage before source stepping found it, which made the loop bench 15 times slower.
Skipping gmin stepping helped on the schematic but stopped the extracted env_dac at ss_cold, where
gmin stepping is what converges. The option was taken out again; on the extracted leaves a plain
operating point converges at every corner.

## Code records still moving at 12 ns

The codes bench's amplitude check found code 15 at ss_cold still falling by 0.11 LSB between the
last two windows of ten periods. The records are now 16 ns, where the change is 0.07 LSB at the
worst code.

## Preamplifier idle current

Without a carrier the self-biased inverter sits at its trip point and draws 1.95 mA at ff_cold and
2.79 mA at ff_hot. A 100 ohm rppd in its supply with 3.75 pF of decoupling brought ff_hot to
1.50 mA idle, and 150 or 200 ohm lower still, but each cost output power at ss_hot (-0.75 dBm
became -1.85, -2.35 and -2.94 dBm), because a smaller drive leaves M_O1 weaker where it is already
weakest. That preamplifier was left as it was.

Two more changes of the preamplifier followed. The currents in the table come from a copy of the
pout deck kept outside the project, with the preamplifier's supply split off by a 0 V source, as
the mean over the last 24 carrier periods of the 20 ns record, at code 15 with the carrier on and
with it off. Output power and efficiency come from `signoff sim signoff/polar_pa.toml pout` and the
phase margin from the loop bench. Every figure is on the extracted leaves, with the preamplifier on
its schematic.

| preamplifier | idle, ff_hot / ff_cold | carrier, ff_hot / ff_cold | Pout (efficiency) at ss_hot | at ss_cold | at tt | phase margin, ss_cold / ff_hot |
|---|---|---|---|---|---|---|
| self-biased, 32/80 um | 2.79 / 1.95 mA | 1.64 / 1.22 mA | -0.75 dBm (21.9%) | 0.17 dBm (24.9%) | 1.10 dBm (25.5%) | 80.2 / 92.3 deg |
| self-biased, 16/40 um, 2.0 pF input | 1.40 / 0.97 mA | 0.99 / 0.87 mA | -1.74 dBm (20.1%) | -1.10 dBm (22.3%) | 0.78 dBm (25.6%) | 77.5 / 91.0 deg |
| PMOS from a reference, 32/80 um | 0.80 / 0.72 mA | 1.05 / 1.00 mA | -0.77 dBm (21.8%) | 0.14 dBm (24.4%) | 1.10 dBm (26.0%) | 89.1 / 92.6 deg |

The first change was a narrower inverter in the same 2:5 ratio. The trip current scales with the
width, while most of the current with the carrier on is C V f of the load, so halving the devices
should roughly halve the idle current and cost less with the carrier. The smaller gates also load
the input less, and the input capacitor went from 1.02 to 2.0 pF to take more of the source's swing
(0.38 V instead of 0.33 V at ss_hot). The current met the budget, but at ss_hot the output no longer
reached the rails within half a period (drv from 0.03 to 1.04 V), M_O1's gate peaked at 0.84 V
instead of 0.89 V, and the output power fell to -1.74 dBm, under the plan's -1.5 dBm for the worst
corner. With the 1.02 pF input the same deck gave -1.02 dBm at 24/60 um (2.09 mA idle at ff_hot) and
-3.31 dBm at 12/30 um, so no width of a self-biased inverter meets both.

The reason is that the idle current of a self-biased inverter is its trip current, which follows
the devices' strength, 0.07 mA at ss_cold, 0.34 mA at ss_hot and 2.79 mA at ff_hot. The drive is
short at ss_hot and the current is high at ff_hot. The second change keeps the NMOS self-biased
through the 20 kohm and biases the PMOS gate on its own, from a 1:20 mirror of a PMOS diode fed
through 31 kohm of rppd. The input capacitor is split 2:5 between the two gates, so each gate sees
the carrier swing it had before. The idle current is then about 20 (vdd - V_SG) / R, with a
reference of 16 uA at ss_hot and 31 uA at ff_hot, a spread of 2:1 instead of 8:1. The budget is met
at every corner with the carrier on and off, and the output power at ss_hot moved by 0.02 dB. This
preamplifier is kept.

The reference resistor is set by a less obvious effect. With 13 kohm the idle output at ss_hot sat
at 0.61 V, while the mean of the driven output is 0.58 V. That step reaches g1 through Cc when the
carrier starts and decays with Cc and the 10 kohm bias resistor (17 ns), so M_O1's gate ran about
20 mV low through the pout record and the output power was -0.97 dBm. With 31 kohm the idle output
sits at 0.55 V, on the driven mean. The self-bias loop now closes through the NMOS alone and
crosses over at 89 MHz at ss_cold instead of 50 MHz, with 89.1 deg of phase margin. Start-up (the
settling of vg and of the preamplifier's input after the supply ramp) now takes 0.126 us instead of
0.090 us.

The table below gives the kept preamplifier's figures at the five corners from
`signoff sim signoff/polar_pa.toml` with the benches pout, codes (`--samples 0`, so INL and M N
without mismatch), loop, envbw, startup and model. The transistor rows are on the extracted leaves,
and the model rows on tables taken from them. The walk and the mismatch samples of codes were not
run with this preamplifier.

| row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| pout | 1.10 dBm | 0.14 dBm | -0.77 dBm | 2.37 dBm | 1.65 dBm |
| efficiency | 26.0% | 24.4% | 21.8% | 28.4% | 25.7% |
| supply_power | 4.97 mW | 4.24 mW | 3.84 mW | 6.07 mW | 5.68 mW |
| stress | 1.09 V | 0.96 V | 0.89 V | 1.48 V | 1.45 V |
| conduction | 159 deg | 163 deg | 160 deg | 161 deg | 158 deg |
| inl, no mismatch | 0.18 LSB | 0.14 LSB | 0.32 LSB | 0.14 LSB | 0.29 LSB |
| mn_15, no mismatch | 0.405 | 0.408 | 0.396 | 0.410 | 0.398 |
| ampm | 5.4 deg | 5.5 deg | 4.7 deg | 6.2 deg | 5.7 deg |
| envelope_bw | 10.6 MHz | 13.7 MHz | 11.6 MHz | 10.8 MHz | 8.7 MHz |
| ls_phase_margin | 62.1 deg | 64.6 deg | 63.8 deg | 63.1 deg | 63.0 deg |
| preamp_phase_margin | 91.0 deg | 89.1 deg | 90.6 deg | 91.3 deg | 92.6 deg |
| m1_margin | 45.0 mV | 62.0 mV | 69.1 mV | 31.7 mV | 35.8 mV |
| m2_margin | 150.6 mV | 153.8 mV | 150.1 mV | 138.2 mV | 136.0 mV |
| m4_margin | 234.8 mV | 62.9 mV | 50.1 mV | 411.1 mV | 410.5 mV |
| mirror_margin | 255.3 mV | 123.5 mV | 75.8 mV | 425.8 mV | 365.8 mV |
| startup | 0.122 us | 0.125 us | 0.126 us | 0.117 us | 0.115 us |
| model_match | 0.111 dB | 0.023 dB | 0.060 dB | 0.127 dB | 0.175 dB |
| model_evm | 1.99% | 1.83% | 2.14% | 1.96% | 2.19% |
| model_steps | 0.966 LSB | 0.974 LSB | 0.920 LSB | 0.964 LSB | 0.920 LSB |

## env_if's gates made the walk too slow

The walk drives the DAC through env_if. With env_if's routed netlist on the kit's transistors (11
cells, 164 devices) the first 300 ns of the walk at tt took 220 s of analysis, against 78 s with the
DAC pins driven from sources, which put the whole walk at about 30 minutes a corner and CI past its
budget. env_if now runs in the walk as the same netlist in Icarus inside ngspice's d_cosim, between
bridges with the flip-flop's timing and drive from the kit's Liberty (doc/env_if.md).

## d_cosim doubled the time points

The first walk through d_cosim took 19.6 minutes at tt, because ngspice lowers the truncation-error
tolerance trtol from 7 to 1 for the whole circuit once an XSPICE device is present, and the walk took
1.7 times as many time points. `set xtrtol=7` in the deck keeps the tolerance of every other bench,
and the first 300 ns then took 82 s, against 78 s without env_if.

## The kit's cell models need their specify blocks

An Icarus build of env_if with the specify blocks stripped from the kit's cell models (to quiet
Icarus's notes on ifnone paths) held d at 0. The flip-flops' data and clock reach the primitive
through the delayed nets that $setuphold drives, so without specify those nets are undriven. The
build keeps the kit's file as it is and passes over its one known note.

## fb_pair drawn like M_O2

M1 and M2 were drawn as one diffusion island a finger, 0.34 um from each gate to the diffusion edge,
while M_O2's fingers sit in long shared rows. The kit's model cards have no diffusion-stress terms,
so the 237 to 9 ratio between M_O2 and M1 could carry an offset that no bench shows, and M2 sat
0.61 um off M1's centroid. fb_pair is now one nmos PCell of 17 fingers of 0.5/0.13 um at M_O2's
0.51 um strip pitch. From left to right the gates are three dummies, five fingers of M1, M2, a
tied-off gate between M2's drain and M1's, three fingers of M1, a tied-off gate between two source
strips, one finger of M1 and two dummies. Every tied-off gate and dummy has its gate on s1. M1's
nine fingers then have their centroid exactly on M2, and every active finger is at least 1.36 um
from the diffusion edge. The leaf went from 134 to 129 um2.

DRC was clean on the first layout, but LVS found six devices against four. The tied-off gates whose
two strips are on different nets are real (off) devices: the one between r2 and x, and at each end
the inner dummy, which meets an M1 drain on one side and s1 on the other. The gates between two s1
strips are shorted and LVS drops them. The three kept devices went into the schematic with a
comment. They carry only leakage, so fb_pair's own row moved in the sixth digit: `signoff sim
signoff/fb_pair.toml ratio` on the extracted leaf gives m2_ratio 0.971908 at tt, 0.945986 at
ss_cold and 0.998211 at ff_hot, against 0.971909, 0.945986 and 0.998214 with the old layout.

## M N counted fifteen units

The codes bench printed M N at code 15 as 15 I_2/(4 I_1), but the keep-alive unit carries the
returned current as well, so the loop gain is 16 I_2/(4 I_1). With the corrected expression the
stage (`make inl_mn`, doc/inl_mn.md, the four drawn leaves extracted and preamp, out_match and decap
on their schematics) gives 0.432 at tt and at most 0.437 over the corners (ff_cold). The worst of
the 16 mismatch samples is 0.489 (sample 10), under the 0.5 goal, so the design was not changed.

Note that this pass comes from the draw. The samples are drawn in netlist order, and the extracted
fb_pair now holds three more devices, so every later device drew anew. In the run behind the
datasheet, with the previous layout, sample 16 printed 0.475, which is 0.507 with the keep-alive
unit counted. The 16 samples have a spread of 0.042 (9.8% of their mean of 0.427), so about half of
all sets of 16 draws would hold one sample above 0.5. Neither lever in fb_pair is free. A tenth M1
finger lowers M by 10%, but at the same I_1 it also lowers M_O2's pulse by the finger ratio, about
0.9 dB of output power by that estimate. A narrower cascode lowers M2's drain and with it the M2 to
M1 agreement that fb_pair's own row holds. The margin is therefore better taken in env_dac, where a
return mirror of k = 5 would lower M N by a fifth without moving the pulse. Neither change was
simulated.

## Wiring resistance took the power margin at ss_hot

With every carrier leaf extracted with its wiring resistance, pout at ss_hot fell to -1.97 dBm and
pout_package to -2.16 dBm, a miss (commit bc55eb7, lumped stars). With only pa_cascode's resistance
in, the stage gave -1.07 dBm. The preamplifier's stars carried most of the loss: 19.6 ohm at the vss
port and 20.7 ohm to the inverter NMOS's sources, in the path of drive pulses of several mA with
edges near 55 ps.

Part of it was the reduction, not the wiring. Magic's own network gave 1.51 ohm from the vss port to
the NMOS sources. The two resistor bulks sat far from the only substrate tie, so the net was not a
star, and the star's least-squares fit spread the error over every arm. Tie strips under the
resistor rows and ties at both NMOS ends, tried on the old drawing, brought the arms to 0.18 and
1.6 ohm. The kept drawing (85683e3) puts the NMOS sources straight onto a Metal1 to Metal3 vss
rail with its tie 0.4 um from the row, feeds both gates from via towers and rfin from a 4 x 4 um
tower, and labels out, vss and vdd together where they meet pa_cascode. pout rose to -1.73 dBm and
pout_package to -1.95 dBm. Metal3 and Metal4 over both gate straps were tried as well. They cut the
gate arms to about 1 ohm but raised the output node from 37 to 58 fF, 14.5 fF of it to gp and 7.2 fF
to in (Miller load), so they were dropped.

The rest was out_match. Its drain arm was 3.7 ohm on each side of the plate, all of it in a
four-cut stack to TopMetal1. Full-height via towers on both plates (f963b17) gave 0.13 ohm and about
0.5 dB, for -1.22 dBm and -1.39 dBm at ss_hot. With every arm of the preamplifier shorted, pout is
-1.185 dBm, so only 0.03 dB is left in its wiring.

## M_O1's gate feed

A Metal3 strap over M_O1's gate bar, joined to it between every pair of source wires, took Magic's
gate resistance from 19.2 to 3.7 ohm, but added 27 fF from the gate to vss and 3 fF to s2, and the
pulse at tt fell by 1% on the capacitance-only extraction. The kept feed is a 0.41 um Metal1 strap
over the whole bar with via arrays from Cc: 5.1 ohm and 8 fF more, with the pulse at tt 9.03 mA
against 9.05 mA.

## The match with the drawn drain and the pad

The coil and the series capacitor were swept at ss_hot on the extracted stage with the stars of
bc55eb7, where the power margin is least, and checked at ff_cold, where the stress is highest. Each
case is one `signoff sim signoff/polar_pa.toml pout pout_package` run on a copy of the project.

| series capacitor | coil | pout, ss_hot | pout_package, ss_hot | stress, ff_cold | V_DB, ff_cold |
|---|---|---|---|---|---|
| 0.62 pF | 5.8 nH | -1.93 dBm | -2.16 dBm | | |
| 0.62 pF | 6.1 nH | -1.97 dBm | -2.16 dBm | 1.42 V | 2.25 V |
| 0.62 pF | 6.4 nH | -2.05 dBm | -2.21 dBm | | |
| 0.56 pF | 6.3 nH | -1.77 dBm | -1.92 dBm | | |
| 0.50 pF | 6.5 nH | -1.60 dBm | -1.70 dBm | 1.62 V | 2.45 V |
| 0.45 pF | 6.7 nH | -1.50 dBm | -1.53 dBm | | |

The coil's tuning is flat within 0.1 dB around 6.1 nH, and the drawn drain and pad did not move its
best value. A smaller series capacitor raises the drain load and the power at ss_hot, but at
0.50 pF V_GD of M_O2 reaches 1.62 V at ff_cold, over the stress row, and V_DB 2.45 V, further above
BVDSS. The match was therefore kept at 0.62 pF and 6.1 nH, and the power was recovered in the
preamplifier's and out_match's wiring instead.

## The walk repeated time points at ss_hot

The first clean-clone CI run with the walk at reltol 5e-4 (commit 930d5a5) failed at ss_hot, where
the walk's record repeated the time point of 29.9 ns, the first clock edge, five times. env_if runs
in d_cosim, and an event makes ngspice solve one time point again, so wrdata writes it once per
solution. The measurement refused the record because its time column did not strictly increase.
polar_meas.py walk now keeps the last row of each repeated time point, the solution that the
transient goes on from, and any other fall of the time column still fails.

## The model bench lost its chain deck's includes

When the coil and the pad estimate moved into their own files, the model bench's two decks gained
includes under the project root, but only the bias deck had the root filled in, and the bench
stopped with an unfilled template field. Both decks are now built by one function each, and a test
builds them and checks that every include names a file.

## A carrier started mid-swing kicked the preamplifier's bias

The first codes run with the default phase words on the carrier (`signoff sim signoff/polar_pa.toml
codes --corner tt` on commit c670de6, extracted) gave 5.5 deg of residual AM-PM where the words
should have left about 0.2 deg, and the stage's own AM-PM, the phase at rfout less the word, came out
3.3 deg instead of 5.3 deg. The words had been applied with the sine source's phase argument, so a
carrier with a lead of 17.25 deg started at 0.4 V sin(17.25 deg) = 0.12 V instead of at zero. That
step reaches the preamplifier's self-biased input, and its bias then relaxes with a time constant of
about 20 ns. A 60 ns run of code 0 showed the phase 5.5 deg off the steady value after 16 ns and still
0.6 deg off after 60 ns, while the same code with a lead of 180 deg, which also starts from a zero
crossing, stayed within 0.1 deg of the run without a lead over the whole record. The codes bench now starts every
carrier at a rising zero crossing, delayed so that it leads by the word, and the words then add to
the phase at rfout within 0.015 deg. On commit 756d7a1 the residual at tt is 0.20 deg and the stage's
own AM-PM over codes 4 to 15 is 5.26 deg, as before the words were applied.

## Harmonics at rfout and a capacitive tap

The match is high-pass (the coil shunts the drain to vdd and the series capacitor feeds rfout), so
the harmonics of M_O2's current pulses reach the load. On the extracted stage H2 is -16.8 to
-19.6 dBc and H3 -20.1 to -23.0 dBc at tt, ss_hot and ff_cold (`make harmonics` on commit
c3f4edd, case drawn in "Harmonics at rfout"), against a goal of -30 dBc.

With the coil and the drain capacitance fixed, the series capacitor alone sets the drain load, so a
capacitor from rfout to vss only works together with a smaller coil, and a smaller coil at a Q of 10
loses more power. We retuned coil, series capacitor and tap on transistors at tt, holding M_O2's
fundamental drain impedance to that of the drawn match's schematic, and ran each case at tt, ss_hot and ff_cold with
out_match as a schematic (`make harmonics`, commit c3f4edd). The table compares them with the
drawn match's schematic. H2 and H3 are the highest over the three corners.

| coil | tap | series capacitor | pout, ss_hot | pout_package, ss_hot | H2 | H3 | conduction, ff_cold |
|---|---|---|---|---|---|---|---|
| 6.1 nH | none | 0.62 pF | -1.08 dBm | -1.27 dBm | -16.8 dBc | -20.0 dBc | 161 deg |
| 5.5 nH | 0.63 pF | 0.84 pF | -1.19 dBm | -1.13 dBm | -20.6 dBc | -24.6 dBc | 164 deg |
| 4.5 nH | 1.34 pF | 1.14 pF | -1.65 dBm | -1.30 dBm | -23.8 dBc | -28.2 dBc | 168 deg |
| 4.0 nH | 1.78 pF | 1.33 pF | -2.01 dBm | -1.53 dBm | -24.8 dBc | -29.7 dBc | 173 deg |
| 3.0 nH | 3.21 pF | 1.79 pF | -3.30 dBm | -2.40 dBm | -27.1 dBc | -32.7 dBc | 195 deg |
| 2.5 nH | 4.45 pF | 2.13 pF | -4.41 dBm | -3.20 dBm | -28.2 dBc | -34.3 dBc | 211 deg |

No case reaches -30 dBc on H2 at all three corners. At 2.5 nH H2 is -30.8 dBc at tt but -28.2 dBc
at ff_cold, while pout falls to -4.4 dBm at ss_hot and M_O2 conducts for 211 deg at ff_cold. The
loss grows faster at ss_hot than at tt (0.45 and 0.57 dB at 4.5 nH). A smaller coil puts more of
the tank's capacitance into MIM, whose corners move it by 10%, so the drain detunes away from tt.
M_O2's drain voltage over its channel current, computed from the runs' drain records, has a phase
of -10.8 and -11.0 deg at tt in the drawn match's schematic and the 3.0 nH case, but -13.1 and -22.9 deg
at ss_hot and -6.0 and +4.3 deg at ff_cold. This is also why conduction passes 180 deg at ff_cold
from 3.0 nH down. The first tap values tried (0.53 pF tap and 0.86 pF series capacitor at 5.5 nH)
presented 188 ohm instead of 204.6 ohm at the drain at tt and lost 0.19 dB there for 2 dB of H2. A
linear model that counts the pad's 100 fF gave the tap and series capacitor that the transistors
confirmed.

Only the 5.5 nH case keeps every row's margin (0.11 dB of pout at ss_hot for 2.3 to 3.9 dB less H2),
and it still misses the goal by about 9 dB. The power margin at ss_hot is also needed for the split
device form, which costs more than all of it (see the design review, F2). The match was therefore
kept at 6.1 nH and 0.62 pF with no tap, and H2 and H3 stay printed as unmet goals. With the
specification's coil and a capacitor-only match, the remaining rejection must come from a filter
after rfout, outside this IP.

## The reset fault stopped applying when env_if gained its table

When env_if gained the phase table (ed8d155), its code register moved into one block with the
phase word, and tests/faults/reset_bit3.patch, which edits the code register's reset line, no longer
applied. No run had planted it since. d, phase and table_rdata now each have a register block of
their own, d's in the form that the patch expects, and the patch applies again unchanged. Planted
on a copy, the logic bench gives failures = 35 and the reset test reset_x = 18.

## env_if outgrew its floorplan

With the table's 128 flip-flops env_if went from 18 cells to about 800, and the flow stopped at
455% utilization on the 100 um die. The die grew to 200 um, and with the generated default words
(reset-to-one bits, more hold cells) the 160 um core took 171 s to route. The die is now 220 um with
a 180 um core at 55% density: 804 cells and 16375 um2, setup slack 65.65 ns, hold slack 0.0967 ns
and no route violation, in 119 s on the wall (`signoff sim signoff/polar_pa.toml flow` on commit
44665d5).

## A static word table and the envelope's tail

In the walk the carrier follows env_if's phase output, so each word steps the carrier's phase on
the clock edge, while the stage's own phase follows its amplitude through the envelope's tail.
After the 15-0 step at tt the phase at rfout is 9.4 deg off at 10 ns, 2.9 deg off at 30 ns, where
the amplitude is within half an LSB, and 0.04 deg off at the sample's end (`signoff sim
signoff/polar_pa.toml walk --corner tt` on commit 44665d5). A table of settled words cannot follow
the tail. The walk prints the error after each large step has settled as phase_err_deg_N; no row
bounds it.

## Icarus read negative words as zero

The model's stream testbench and the logic bench read phase words from text. Icarus's string
atoi() ignores a leading minus, so every negative word was written as 0, and $sscanf with %d takes
x and z as digits. Both readers now check each field character by character and read the sign
themselves, and a test writes negative words through the port and reads them back.
