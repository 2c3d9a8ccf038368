# Real-number model of the amplitude path

model/polar_pa_model.sv models the stage the way the equivalent baseband model of Kopta et al., "A 2.4-GHz
low power polar transmitter for wireless body area network applications", section 3, does. The envelope
code sets the cascode gate voltage vg through the DAC and the level shifter, vg follows through a
first-order pole, and a memoryless AM-AM and AM-PM characteristic against vg gives the carrier at rfout.
Every table comes from block simulations on transistors at the corner, made by the model bench
(tools/model_bench.py, bench `model` in signoff/polar_pa.toml), which then runs the model in Icarus and
compares it with the whole stage.

## Equations

Every STEP_NS the model takes the code at d and moves vg towards that code's voltage:

    vg_target = code_vg[d]
    vg(t + STEP_NS) = vg_target + (vg(t) - vg_target) exp(-STEP_NS / pole_ns)

The change in one step is clipped at slew_v_per_us times STEP_NS, in both directions. The amplitude and
phase are linear interpolations of the point table at vg, clamped at its ends, and the phase is given
against the phase at code 0's voltage. vg starts at code 0's voltage, and a code with an unknown bit
(before reset) leaves the last target in place.

| port or parameter | direction | type | meaning |
|---|---|---|---|
| d | input | logic [3:0] | envelope code at the DAC pins d3..d0 |
| amplitude | output | real | carrier amplitude at rfout, V peak into 50 ohm |
| phase | output | real | carrier phase at rfout against the zero-code state, degrees |
| STEP_NS | parameter | real | update interval, 1.0 ns by default |
| +tables=PATH | plusarg | | tables file, read at time 0 |

The model stops with $fatal on a missing file, an unknown key, a line it cannot read, a code missing or
given twice, or fewer than two points.

## Tables file

One file a corner, in text. Blank lines and lines that start with # are skipped.

| key | values | meaning |
|---|---|---|
| pole_ns | T | time constant of the envelope pole on vg, ns (0 for none) |
| slew_v_per_us | S | largest rate of change of vg, V/us (0 for no limit) |
| code | N VG | vg in volts at code N; all sixteen codes 0 to 15 |
| point | VG AMP PHASE | PA chain at cascode gate voltage VG: amplitude (V peak at rfout) and phase (deg); at least two, VG rising |

The bench writes it to $SIGNOFF_DIR/tables.txt, that is
build/signoff/polar_pa/spec/model/CORNER/tables.txt after `signoff run`, and
build/signoff/polar_pa.sim.model/spec/model/CORNER/tables.txt after `signoff sim` (or under its --out
folder). At tt it begins:

    pole_ns 15.0317943
    slew_v_per_us 24.2099316
    code 0 0.509646
    ...
    point 0.841818 0.355847418 -93.2869916

## Block runs

The bench runs two ngspice decks at each corner, with the leaves from $SIGNOFF_NETLIST (extracted) and
the models from $SIGNOFF_HEADER. Codes and I_B (17 uA) come through 50 ohm, the carrier at 0.4 V peak
and 2.44 GHz from 50 ohm, and rfout drives 50 ohm.

| table | run | notes |
|---|---|---|
| code to vg | whole stage, operating point at each code, carrier source at 0 V | With the carrier on, the stage's mean vg at code 15 stays within 0.6 mV of its operating point at every corner (vg_shift_mv). That is under 0.05 dB, so no carrier is needed. |
| AM-AM, AM-PM | preamp, pa_cascode and out_match wired as polar_pa, vg and vb from the bench through 50 ohm, 21 vg points evenly from code 0's vg to code 15's | Each point is a 20 ns transient from its operating point, and the fundamental is taken over the last 10 carrier periods, as the pout bench does. Phases are unwrapped along vg. |
| vb | env_bias's operating point at code 15, driven by the bench | vb is a DC bias decoupled inside pa_cascode. The carrier moves it by at most 5 mV in the whole stage (vb_stage_avg). Making it with env_dac would pull the rest of env_bias into the chain run. |
| pole_ns | whole stage, AC current at x for codes 1 to 15, as the envbw bench does | The time constant is 1/(2 pi f), f being the -3 dB frequency of the slowest code, which is also what the envelope_bw row judges. |
| slew_v_per_us | whole stage, carrier off, code 0 to 15 at 10 ns and back at 110 ns | The rate is the largest change of vg over 1 ns. A step counts as slew-limited when its mean rate from 10% to 50% of the step is at least 0.85 of that largest rate (a ramp gives 1, a first-order pole 0.68). The table takes the slower of the limited steps. |
| reference | whole stage at code 15 with the carrier, 20 ns | amp_stage_mv, the transistor side of amp_err_db |

The model's code-15 amplitude comes from the point table at code 15's vg, never from the whole-stage run.

## Figures

| figure | meaning |
|---|---|
| amp_err_db | magnitude of 20 log10 of the model's code-15 amplitude over the whole stage's (row model_match) |
| amp_err_signed_db, amp_model_mv, amp_stage_mv | the same with its sign, and both amplitudes |
| evm_pct | EVM of the symbol stream through the model (stretch row model_evm) |
| evm_points_pct | the same against the constellation points |
| min_step_lsb | the model's smallest step between adjacent codes in LSB of its best-fit line (row model_steps) |
| lsb_mv | slope of that line |
| vg_code_N, pole_ns, slew_v_per_us, am_vg_I, am_amp_mv_I, am_phase_deg_I | the tables |
| pole_ns_N | the pole at each code 1 to 15 |
| rise_v_per_us, rise_shape, fall_v_per_us, fall_shape | the two steps' largest rates and shapes |
| model_amp_mv_N, model_phase_deg_N | the model's settled output at each code |
| vg_stage_avg, vg_shift_mv, vb_v, vb_stage_avg | vg and vb in the whole stage with the carrier, against their operating points |
| stage_drift_mv, chain_drift_max_mv | change of the amplitude between the last two windows of 10 periods |

## Symbol stream

The bench builds 400 pi/4-DQPSK symbols from seed 1 at 600 ksym/s, shapes them with a root-raised-cosine
filter of roll-off 0.5 over 6 symbols at 8 samples a symbol, and quantizes the envelope, normalized to
its peak, to 4 bits. The codes go into the model every 208.3 ns, and its output is taken at the end of
each sample, by which time vg has settled (about 14 time constants). The phase is the ideal phase of the
shaped signal plus the model's AM-PM. After the matched filter and a best-fit complex gain, evm_pct is
the error against the ideal stream through the same two filters, over all but the first and last 6
symbols. evm_points_pct compares with the constellation points instead, and so adds the 1.9% of
intersymbol interference that filters cut at 6 symbols leave on their own. With an ideal linear path,
the 4-bit codes alone give about 1.0%.

## Results

From `signoff sim signoff/polar_pa.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1` on the
extracted leaves, the preamplifier and out_match on their schematics. CPU time is the bench's own
count, ngspice and Icarus included.

| corner | amp_model_mv | amp_stage_mv | amp_err_db | evm_pct | evm_points_pct | min_step_lsb | pole_ns | slew_v_per_us | CPU time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 355.8 | 358.7 | 0.069 | 1.99 | 2.72 | 0.968 | 15.0 | 24.2 | 25.8 s |
| ss_cold | 318.7 | 322.5 | 0.103 | 1.84 | 2.62 | 0.975 | 11.6 | 21.5 | 25.1 s |
| ss_hot | 287.9 | 289.9 | 0.060 | 2.13 | 2.81 | 0.924 | 13.7 | 21.4 | 23.2 s |
| ff_cold | 413.7 | 416.7 | 0.062 | 1.96 | 2.71 | 0.962 | 14.7 | 27.8 | 28.7 s |
| ff_hot | 376.3 | 378.1 | 0.041 | 2.22 | 2.89 | 0.925 | 18.3 | 27.2 | 28.5 s |

The model is low at every corner, by 0.04 to 0.10 dB. In a run at tt the gap was already there between
the chain and the whole stage at the same vg and vb, so it lies in what the chain leaves out around vg,
most likely the level shifter's load, and not in the tables. At tt the codes bench's sixteen amplitudes, each a transient of the whole stage, lie 0.6 to 0.8%
above the model's, and their phases against code 0 agree within 0.32 degrees.

## Limits of the model

- The transistors' envelope response is not first order. After a step from code 0 to 15, vg rises at
  the slew limit, dips by about 30 mV, and creeps to its final value with a slower tail (1.2 mV short
  100 ns after the step at tt). The AC response at code 15 flattens at about 0.6 between 18 and 56 MHz.
  The one pole is the slowest code's (15 ns at tt, where code 7 has 3.5 ns).
- The one slew limit holds in both directions. The transistors fall about 2.5 times faster than they rise,
  because M3 can sink far more than M4's fixed current.
- The static transfer and AM-PM come from steady carrier runs, so a change of carrier frequency or
  amplitude needs new tables.

## Running the model by hand

    iverilog -g2012 -Wall -o build/model.vvp model/polar_pa_model.sv model/polar_pa_model_tb.sv
    vvp -n build/model.vvp +tables=tests/cases/model_step.txt +codes=CODES +period_ns=100 +samples=100 +out=OUT

model/polar_pa_model_tb.sv plays one code a line from CODES, each for period_ns, and writes the time,
code, amplitude and phase `samples` times over each period, the last just before the next code.
