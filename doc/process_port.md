# Porting the stage to SG13G2

The stage keeps the dynamic-bias architecture of Kopta et al., "A 2.4-GHz low power polar transmitter
for wireless body area network applications", section 4: a cascode class-C amplifier whose cascode
gate vg is set by a current-mirror DAC, with a level shifter that keeps the DAC in saturation and a
feedback device M2 that bends I_1 so that the output amplitude is linear in the code. The source design
is in 65 nm CMOS and gives 1.45 dBm with 4.75 mA from 1.2 V and 24% peak efficiency after layout. This
note says what had to change for the sg13_lv devices, how M was derived for them, and what came out.

## What changed and why

| item | source design | here | reason |
|---|---|---|---|
| M1 | long device, so that eq. 4 holds | nine 0.5/0.13 um fingers of M_O2's own cell | The threshold moves from 0.50 V at 0.13 um to 0.20 V at 10 um (SG13G2 Process Specification, section 2.1), so a long M1 would not track M_O2's threshold or DIBL. Nine fingers give 0.59 um2 for matching and keep vg at code 15 under vdd - 0.15 V at ss_cold. |
| beta_O2/beta_1 | about 12 | 237/9 = 26.3 | Both devices use the same finger at the same length, so the beta ratio is the finger ratio. It was chosen with the unit current for the code-15 pulse that the class-C stage needs. |
| M2 | a ratio of M1 | one finger of M1's cell behind a cascode, and a 4:1 return mirror, M = (W2/W1)/k = 1/36 | Eq. 9 asks for about 1/80 of M1, far below the kit's smallest width. A split ratio keeps M2 a full unit that matches M1. At 0.13 um DIBL sets M2's current more than its width, so the cascode holds M2's drain near x. |
| DAC unit current | I_B | 13.6 uA, 4/5 of I_B = 17 uA | The ratio is a count of equal units, and each NMOS mirror has a low-voltage cascode, so the reference moves by less than 1% over the corners. |
| M_O1 bias | | vb from a weak-inversion diode, about 0.1 V under M_O1's threshold | M_O2 then conducts for 159 to 170 degrees at every corner, which is class C as specified. |
| M3 | weak-inversion PMOS follower | 1200/0.2 um, 240 fingers | The higher thresholds leave less room under vg. At 0.2 um the PMOS threshold is lowest, and the width lowers V_SG further, which keeps M1 saturated at code 0. |
| Cdec | on-chip capacitor | 3.04 pF cap_cmim | 22 ohm at 2.44 GHz holds the carrier ripple on vg to 21 to 39 mV peak to peak at code 15 (pout, extracted, five corners) and still leaves 8.7 MHz of envelope bandwidth at the slowest corner. |
| compensation at x | | 3 pF cap_cmim | Sets the dominant pole of the level-shifter loop. With more than 8 pF the large steps no longer settled within a 100 ns sample. |
| neutralization | | 300 fF cap_cmim from the drain to s2 | Without it M_O1's overlap capacitance held s2 down after turn-off, and M_O2 conducted for 214 degrees even with vb under threshold. |
| output match | on-chip inductor | lumped coil of 6.1 nH with 9.35 ohm (Q = 10) and a 0.62 pF series cap_cmim | The kit has no inductor model for ngspice, so the coil is a model outside the drawn core. The series capacitor turns 50 ohm and the 100 fF pad estimate into about 270 ohm, and the coil is tuned with the drawn drain so that the drain looks slightly capacitive, which keeps conduction under 180 degrees. |
| M_O1, M_O2 | | 150/0.13 um and 118.5/0.13 um (237 fingers of 0.5 um) | Sized for a pulse of about 8.7 mA at code 15 at tt, with V_GS, V_GD and V_DS under the kit's 1.6 V at every corner. |
| replica of M_O1 | | 12/0.13 um, gate on vdd, in series with M1 and M2 | Its drop follows M_O1's when M_O1 is weak (hot, low supply), so M_O2's pulse follows M1 over the corners. |

## Deriving M

Eq. 3 of the source models M_O2's pulse height as

    I_OUT = beta_O2/2n (V_G - V_T0)^2 (1 + lambda (V_DD - R_EQ I_OUT))

where lambda and R_EQ are fitting parameters for the drain swing. We fitted it to M_O2's own pulses in
pa_cascode, driven by the preamplifier and loaded by out_match, with vb at its class-C level of
0.40 V, vg forced from 0.65 to 0.95 V and the coil supply at 1.1, 1.2 and 1.3 V. `make port` runs
that sweep (schematic, tt, 27 C) and writes the pulses and the fit to doc/port_fit.txt:

| parameter | fitted value |
|---|---|
| beta_O2/2n | 37.0 mA/V2 |
| V_T0 | 0.406 V |
| lambda | 0.426 /V |
| R_EQ | 83.3 ohm |
| rms error over 21 pulses | 0.47% |

With beta_O2/beta_1 = 26.3 and a unit current I_B of 13.6 uA, eq. 9 gives

    M = lambda R_EQ (beta_O2/beta_1) I_B = 0.426 x 83.3 x 26.3 x 13.6 uA = 0.0127

which with W2/W1 = 1/9 would need k = 8.7.

The output amplitude needs more feedback than that. The first cut found the same (0.47 LSB of INL
at M = 1/60, 0.13 LSB at M = 1/36), and we kept M = 1/36, now as (1/9)/4. The row is taken on the
output amplitude, the fundamental of the pulse train, not on the pulse height that eq. 3 describes.
M_O2's source also rises with the pulse through M_O1's drop, which eq. 3 leaves out, and class C
narrows the pulse as vg rises. So the compression that the feedback has to cancel is about 2.2 times
the fitted drain-swing term. We have not split it between these causes by simulation.

With M = 1/36 the nominal M N(15) is 16/36 = 0.44. The keep-alive unit mirrors the same reference as
the fifteen code units, so it carries the returned current too, and sixteen units close the loop at
code 15. The codes bench reads it from its operating point at code 15 as 16 I_2/(4 I_1), from the
currents into fb_pair's x and ret pins, so the return mirror's own error is left out. `make inl_mn`
(doc/inl_mn.md, with env_dac, fb_pair, lvl_shift and pa_cascode extracted and preamp, out_match and
decap on their schematics) gives ``mn_15`` = 0.432 at tt, 0.423 to 0.437 over the five corners, and
0.359 to 0.489 over the 16 mismatch samples. Earlier runs counted fifteen units, so the 0.405 in the
table below is the same operating point read as 15 I_2/(4 I_1).

## What came out

All figures are from `signoff run signoff/polar_pa.toml` at tt, with env_dac, fb_pair, lvl_shift
and pa_cascode extracted and the preamplifier and out_match on the schematic.

| figure | bench | value |
|---|---|---|
| output power, code 15 | pout | 1.10 dBm |
| overall efficiency, code 15 | pout | 25.5% |
| total supply power, code 15 | pout | 5.06 mW |
| M_O2 pulse peak / drain DC | pout | 8.67 mA / 2.80 mA |
| conduction angle of M_O2 | pout | 163 deg |
| power delivered at the drain / lost in the coil | pout | 1.71 mW / 0.43 mW |
| vg at code 15 | pout | 0.842 V |
| highest V_GS, V_GD or V_DS of M_O1 and M_O2 | pout | 1.09 V |
| INL, no mismatch | codes | 0.19 LSB |
| LSB / amplitude at code 15 | codes | 20.6 mV / 359 mV |
| AM-PM spread, codes 4 to 15 | codes | 5.9 deg |
| M N at code 15 / I_1 at code 15 | codes | 0.405 / 376 uA |
| lowest envelope bandwidth | envbw | 10.6 MHz |
| level-shifter phase margin, lowest over codes | loop | 62.1 deg |
| preamplifier loop phase margin | loop | 89.7 deg |
| start-up from 90% supply | startup | 0.09 us |

Against the source design, the stage draws 4.21 mA from 1.2 V for 1.10 dBm, against 4.75 mA and
1.45 dBm for the 65 nm circuit.
