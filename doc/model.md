# Real-number model of the amplitude path

model/polar_pa_model.sv models the stage the way the equivalent baseband model of Kopta et al., "A 2.4-GHz
low power polar transmitter for wireless body area network applications", section 3, does. The envelope
code sets the cascode gate voltage vg through the DAC and the level shifter, vg follows through a
first-order pole, and a memoryless AM-AM and AM-PM characteristic against vg gives the carrier at rfout.
The phase word that env_if sends with each code is added to the phase, as the phase modulator outside
the IP applies it. Every table comes from block simulations on transistors at the corner. Two command
benches in signoff/polar_pa.toml make them with tools/model_bench.py and run the model in Icarus:
`model` compares code 15 with the whole stage and plays a symbol stream through env_if, and
`model_codes` compares every code and a full-scale step with the whole stage.

## Equations

Every STEP_NS the model takes the code at d and the word at word, and moves vg towards that code's voltage:

    vg_target = code_vg[d]
    vg(t + STEP_NS) = vg_target + (vg(t) - vg_target) exp(-STEP_NS / pole_ns)
    amplitude = am(vg)
    phase = pm(vg) - pm(code_vg[0]) + PHASE_LSB_DEG * word

The change of vg in one step is clipped at slew_v_per_us times STEP_NS, in both directions. am and pm
are linear interpolations of the point table at vg, clamped at its ends. word is read as two's
complement, so 8'hF8 turns the phase by -2 deg. vg starts at code 0's voltage. A code with an unknown
bit (before reset) leaves the last target in place, and an unknown word the last phase offset.

| port or parameter | direction | type | meaning |
|---|---|---|---|
| d | input | logic [3:0] | envelope code at the DAC pins d3..d0 |
| word | input | logic [7:0] | env_if's phase word for that code, two's complement |
| amplitude | output | real | carrier amplitude at rfout, V peak into 50 ohm |
| phase | output | real | carrier phase at rfout against the zero-code state, degrees |
| STEP_NS | parameter | real | update interval, 1.0 ns by default |
| PHASE_LSB_DEG | parameter | real | phase of one word step, 0.25 deg by default |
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

Each bench writes it to $SIGNOFF_DIR/tables.txt, that is build/signoff/polar_pa/spec/model/CORNER/tables.txt
after `signoff run`, and build/signoff/polar_pa.sim.model/spec/model/CORNER/tables.txt after `signoff sim`
(or under its --out folder). At tt it begins:

    pole_ns 15.0316328
    slew_v_per_us 24.1865326
    code 0 0.509646
    ...
    point 0.841818 0.340699681 -106.072045

## Block runs

The runs are plain ngspice decks, benches/model_*.sp, whose @FIELD@ places the bench fills with the
run's models ($SIGNOFF_HEADER), the leaves ($SIGNOFF_NETLIST, extracted), the project root and the
times and points it needs, before it runs them in $SIGNOFF_DIR. Codes and I_B (17 uA) come through
50 ohm, the carrier at 0.4 V peak and 2.44 GHz from 50 ohm, and rfout drives 50 ohm.

| deck | bench | run | gives |
|---|---|---|---|
| model_bias.sp | both | whole stage with the carrier source at 0 V: operating point at each code, AC current at x for codes 1 to 15 (as the envbw bench), code 0 to 15 at 10 ns and back at 110 ns | code to vg, vb at code 15, pole_ns, slew_v_per_us |
| model_chain.sp | both | preamp, pa_cascode and out_match wired as polar_pa, vg and vb driven through 50 ohm, 21 vg points evenly from code 0's vg to code 15's, each a 20 ns transient from its operating point | the point table |
| model_codes.sp | model | whole stage at code 15 with the carrier, 20 ns, as the pout bench | amp_stage_mv, the transistor side of model_match |
| model_codes.sp | model_codes | whole stage at each code with the carrier, each its own 16 ns transient from its operating point, as the codes bench | the stage's amplitude and phase at every code |
| model_step.sp | model_codes | whole stage with the carrier from code 0's operating point, all bits up at 100 ns, 350 ns | the stage's step, and vg and vb settled under the carrier |

The pole is the time constant 1/(2 pi f) of the slowest code's -3 dB frequency f, which the
envelope_bw row judges too. A step counts as slew-limited when its mean rate from 10% to 50% of the
step is at least 0.85 of its largest rate over 1 ns (a ramp gives 1, a first-order pole 0.68), and
the table takes the slower of the limited steps, which is the rise at every corner run so far. Each
chain point's fundamental is taken over its last 10 carrier periods, and the phases are unwrapped
along vg. The model's code-15 amplitude comes from the point table at code 15's vg, never from a
whole-stage run.

The chain is biased at vb from env_bias's operating point at code 15 with the carrier off. Settled
under the carrier, vb stays within a fraction of a millivolt of it. At the end of the step record,
250 ns after the step, vb is -0.04 to +0.32 mV from its operating point over the five corners, and
still falls by 0.24 to 0.81 mV over the last 100 ns (vb_shift_mv and vb_drift_mv of model_codes in
the CI run of commit 163efd9, see Results). In the first 20 ns after the carrier starts it runs far higher, 21.6 mV at ff_hot
(vb_stage_avg of the model bench against vb_v), and relaxes over about 50 ns. That transient is what
the 20 ns records of the pout, codes and model benches see, not a settled shift, so the chain keeps
the operating point.

## Symbol stream

The bench builds 400 pi/4-DQPSK symbols from seed 1, shapes them with a root-raised-cosine filter of
roll-off 0.5 over 6 symbols at 8 samples a symbol, and quantizes the envelope, normalized to its peak,
to 4 bits. env_if takes one code each period of its 10 MHz envelope clock, so the eight samples of a
symbol take 800 ns and the stream runs at 1.25 Msym/s. Its earlier 600 ksym/s had no clock behind it.

model/polar_pa_stream_tb.sv plays the stream through env_if (rtl/env_if.sv) into the model in Icarus.
After reset, env_if either keeps its default table or has its sixteen words written through
table_we, table_addr and table_wdata. The testbench reads the table back through table_rdata. Each
code then waits at env_if's input for the next clock edge, and the stream's own carrier phase is
registered on the same edge, so env_if's d and phase word and the stream's phase all move together.
The model's amplitude and phase are recorded 20 times each clock, in the middle of each 5 ns part.
The bench checks that every sample carries the code it sent, the table word of that code and the
stream's phase.

The output is the recorded amplitude at the stream's phase plus the model's phase. It goes through
the matched filter at the recorded rate (160 samples a symbol), and after a best-fit complex gain
evm_pct is the error against the ideal stream held over the same clocks through the same filter, over
all but the first and last 6 symbols. The hold is common to both sides and so is not counted. What
the EVM holds is the 4-bit quantization, the AM-AM and AM-PM bends, and vg's pole and slew, which lag
the envelope behind the phase after every clock edge. evm_pct is taken with env_if's default table
after reset, evm_nopd_pct with the table written to zero words. evm_points_pct compares with the
constellation points instead, and so adds the intersymbol interference that filters cut at 6 symbols
leave on their own (2.0% for the ideal stream held over the clocks). The same stream with zero words on
the tt tables of the run below, with pole_ns and slew_v_per_us set to 0, gives 2.07% instead of 2.37%
(play_stream of tools/model_bench.py, run by hand on those tables), so about a quarter of the tt
EVM's power comes from the envelope's lag.

## The model at every code and on a step

model_codes runs the same bias and chain decks into its own tables, then compares the model's settled
amplitude at each code (each code held for 50 time constants in polar_pa_model_tb) with the whole
stage's 16 ns record at that code. code_err_db_N is 20 log10 of the model's amplitude over the
stage's, and code_err_max_db, its largest magnitude, is the row model_codes. As in the codes bench, a
record whose last two windows of 10 periods differ by more than 0.1 LSB stops the bench.

For the step the carrier runs at code 0 for 100 ns, so that most of vb's transient after the carrier
starts has passed, and then every bit rises at once. The record runs 250 ns past the step, because
the step sets off a vb transient of its own with the same 50 ns relaxation, and the final value must
be taken after it. The envelope is the fundamental of each carrier period. Its final value is the
mean over the last 20 ns, and the record is refused unless the 20 ns that end 100 ns earlier agree
with it within a quarter of an LSB. A 15 LSB step through a 40 ns pole, the design review's case,
differs there by 0.4 LSB and is refused (tests/test_model_bench.py). The LSB is the slope of the least-squares line through the sixteen code
records. The settling time runs from the middle of the code edge to the end of the last period
outside the final value plus or minus half an LSB. The model's step starts from code 0 settled, and
its final value and LSB are its own settled code 15 and best-fit slope. step_settle_diff_ns, the
magnitude of the difference of the two settling times, is the row model_step.

The step deck runs at reltol 5e-4, as the walk does, which halves its CPU time. In a 450 ns record of
the same step at tt, run at both tolerances, the settling time did not move and vg and vb moved by under 0.1 mV, while the amplitude read 1.7 mV
(0.5%) low at 5e-4, so step_final_mv is no figure for the model's level.

## Figures

| figure | bench | meaning |
|---|---|---|
| amp_err_db | model | magnitude of 20 log10 of the model's code-15 amplitude over the whole stage's (row model_match) |
| amp_err_signed_db, amp_model_mv, amp_stage_mv | model | the same with its sign, and both amplitudes |
| evm_pct, evm_nopd_pct | model | EVM of the stream at the full rate with env_if's default table (stretch row model_evm) and with zero words |
| evm_points_pct, evm_nopd_points_pct | model | the same against the constellation points |
| pd_word_N | model | env_if's default table, read back after reset |
| min_step_lsb, lsb_mv | model | the model's smallest step between adjacent codes in LSB of its best-fit line (row model_steps), and that line's slope |
| stage_drift_mv, vg_stage_avg, vg_shift_mv, vb_stage_avg | model | the code-15 record's change between its last two windows, and its mean vg and vb |
| code_err_max_db, code_err_max_at, code_err_db_N | model_codes | the model against the stage at each code (row model_codes) |
| stage_amp_mv_N, lsb_mv, phase_err_deg_N, phase_err_max_deg | model_codes | the stage's amplitudes and LSB, and the model's phase against code 0 less the stage's |
| step_settle_diff_ns, step_settle_signed_ns | model_codes | the step's settling, model against stage (row model_step), and model less stage |
| step_settle_ns, model_settle_ns, model_lsb_mv | model_codes | each settling time, and the model's LSB |
| step_start_mv, step_final_mv, step_drift_lsb | model_codes | the stage's level over the 20 ns before the step and at the end, and the settled check |
| vb_settled_v, vb_shift_mv, vb_drift_mv, vg_settled_v, vg_shift_mv | model_codes | vb and vg over the step record's last 10 periods, against their operating points at code 15, and vb's change over the last 100 ns |
| vg_code_N, pole_ns, slew_v_per_us, pole_ns_N, rise_*, fall_*, vb_v | both | the tables, the pole at each code, both steps' rates and shapes, and vb's operating point |
| model_amp_mv_N, model_phase_deg_N, chain_drift_max_mv | both | the model's settled output at each code, and the chain records' change between their last two windows |

## Results

From the clean-clone CI run of commit 163efd9 (`.ci/run`, that is `signoff run signoff/polar_pa.toml`
among the others), on the extracted leaves, at the five corners. CPU time is the bench's own count,
ngspice and Icarus included, with the eight cores loaded by the rest of the run.

| corner | amp_model_mv | amp_stage_mv | amp_err_db | evm_pct | evm_nopd_pct | evm_points_pct | min_step_lsb | pole_ns | slew_v_per_us | CPU time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 340.9 | 341.7 | 0.019 | 2.28 | 2.37 | 3.09 | 0.971 | 15.0 | 24.2 | 39.1 s |
| ss_cold | 307.3 | 305.1 | 0.062 | 2.05 | 2.13 | 2.91 | 0.977 | 11.6 | 21.4 | 38.5 s |
| ss_hot | 276.3 | 276.1 | 0.005 | 2.43 | 2.49 | 3.19 | 0.910 | 13.7 | 21.4 | 34.8 s |
| ff_cold | 394.1 | 394.9 | 0.019 | 2.21 | 2.31 | 3.04 | 0.964 | 14.7 | 27.8 | 40.0 s |
| ff_hot | 361.6 | 365.1 | 0.084 | 2.55 | 2.64 | 3.30 | 0.919 | 18.3 | 27.2 | 39.2 s |

| corner | code_err_max_db | at code | phase_err_max_deg | step_settle_ns | model_settle_ns | step_settle_diff_ns | vb_shift_mv | vb_drift_mv | CPU time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.028 | 15 | 0.20 | 56.0 | 53.2 | 2.8 | 0.14 | -0.46 | 198 s |
| ss_cold | 0.077 | 15 | 0.32 | 48.7 | 41.2 | 7.4 | 0.10 | -0.24 | 194 s |
| ss_hot | 0.007 | 10 | 0.18 | 59.7 | 48.2 | 11.5 | 0.32 | -0.63 | 166 s |
| ff_cold | 0.036 | 14 | 0.24 | 51.5 | 51.2 | 0.29 | -0.04 | -0.27 | 214 s |
| ff_hot | 0.109 | 14 | 0.06 | 64.2 | 64.2 | 0.01 | 0.10 | -0.81 | 192 s |

Every row holds at the five corners: model_match and model_codes within 0.5 dB (model_codes also
within its goal of 0.2 dB) and model_step within its 20 ns. The goal of 10 ns on model_step is missed
at ss_hot by 1.5 ns, and stands in signoff/pending. There the stage's amplitude reaches 253 mV 20 ns
after the step, dips by 1.6 LSB, is back at 251 mV after 40 ns and creeps the last 1.5 LSB to its
final 275 mV over the next 20 ns, while the model, slew-limited and then on the slowest code's
small-signal pole of 13.7 ns, settles in 48 ns.

env_if's default table takes the model's AM-PM at tt from a spread of 17.0 deg to 0.26 deg, but the
EVM improves only by 0.06 to 0.10 points, because the phase error sits at the low codes, where the
amplitude is small.

At ff_hot the model sits 0.08 dB under the 20 ns code-15 record, but that record is not settled. The
step record's code 15, 250 ns after the step, reads 354.6 mV at reltol 5e-4, and at tt that tolerance
read 0.5% low against 1e-4, so the settled stage at ff_hot is near 356 mV and the model about 0.12 dB
above it.

## Limits of the model

- The transistors' envelope response is not first order. After a step from code 0 to 15, vg rises at
  the slew limit, dips by about 30 mV, and creeps to its final value with a slower tail. The AC
  response at code 15 flattens at about 0.6 between 18 and 56 MHz. The one pole is the slowest
  code's (15 ns at tt, where code 7 has 3.5 ns), and the large-signal tail is slower still at ss_hot,
  which is where model_step misses its goal.
- The one slew limit holds in both directions. The transistors fall about 2.5 times faster than they
  rise, because M3 can sink far more than M4's fixed current.
- vb's transient under the carrier is not modelled. It moves the amplitude for over 100 ns after the
  carrier starts and after a large step.
- The static transfer and AM-PM come from steady carrier runs, so a change of carrier frequency or
  amplitude needs new tables.

## Running the model by hand

    iverilog -g2012 -Wall -o build/model.vvp model/polar_pa_model.sv model/polar_pa_model_tb.sv
    vvp -n build/model.vvp +tables=tests/cases/model_step.txt +codes=CODES +period_ns=100 +samples=100 +out=OUT

model/polar_pa_model_tb.sv plays one code a line from CODES, each for period_ns, with the word at 0,
and writes the time, code, amplitude and phase `samples` times over each period, the last just before
the next code.

    iverilog -g2012 -Wall -o build/stream.vvp rtl/env_if.sv model/polar_pa_model.sv model/polar_pa_stream_tb.sv
    vvp -n build/stream.vvp +tables=TABLES +stream=STREAM +samples=20 +out=OUT [+words=WORDS]

STREAM holds one code and one carrier phase in degrees a line, and WORDS sixteen phase words from -128
to 127, one a line, written through env_if's register port after reset. OUT begins with the table read
back (`word N VALUE`) and then has one line a sample: `sample INDEX PART TIME D WORD AMPLITUDE PHASE
CARRIER_PHASE`.
