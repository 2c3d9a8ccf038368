# env_if, the envelope interface

env_if sits between the baseband and the DAC pins d0..d3 of env_dac. It registers the 4-bit envelope
code on the rising edge of the 10 MHz envelope clock, so the four DAC bits switch together once per
sample, and it holds the DAC at code 0 while the transmitter is off or in reset. It also carries the
phase predistortion of the low codes: a table of one signed phase word a code, and on the edge that
sends a code to the DAC it sends that code's word to the phase modulator outside the IP, which adds it
to the carrier's phase. The RTL is rtl/env_if.sv.

| port | direction | function |
|---|---|---|
| clk | input | envelope clock, 10 MHz, one code each 100 ns |
| rst_n | input | asynchronous reset, active low |
| tx_en | input | transmit enable, sampled on the rising edge of clk |
| code[3:0] | input | envelope code from the baseband |
| table_we | input | write enable of the phase table, sampled on the rising edge of clk |
| table_addr[3:0] | input | entry of the phase table to write and to read |
| table_wdata[7:0] | input | phase word to write |
| d[3:0] | output | code at the DAC pins, registered |
| phase[7:0] | output | phase word of the code on d, to the phase modulator |
| table_rdata[7:0] | output | phase word read from the table, registered |

In normal operation d takes the code that was present at the rising edge of clk, and phase takes that
code's word on the same edge. An edge with tx_en low loads code 0 and code 0's word, and an asserted
rst_n clears d at once, without a clock. For example, with tx_en high, a code of 9 at the edge at
350 ns appears on d just after that edge, with entry 9 of the table on phase, and both stay until the
next edge at 450 ns.

## Phase table

Each word is two's complement with an LSB of 0.25 deg, so a word spans -32 to +31.75 deg, and a
positive word makes the carrier lead. The modulator adds the word of the code on d to the carrier's
phase, so the words cancel the stage's own AM-PM, which falls by 10 to 19 deg from code 15 to codes 1
and 0. Code 15's word is the reference of the table.

| register | width | reset value | loaded on a rising edge of clk |
|---|---|---|---|
| entry 0 to 15 of the table | 8 bits each | the default table | table_wdata into entry table_addr, with table_we high |
| d | 4 bits | 0 | code with tx_en high, 0 with tx_en low |
| phase | 8 bits | code 0's default word | the entry of the code that d loads |
| table_rdata | 8 bits | 0 | entry table_addr |

phase and table_rdata take the entries as they were before the edge. A write and a read of the same
entry on one edge therefore return the old word, and the new word appears one edge later, and a write
to the entry of the code being sent reaches phase at the next edge that sends that code. For example,
with code 3 held and tx_en high, writing 8'hF0 (-4 deg) into entry 3 at the edge at 250 ns leaves the
old word on phase and on table_rdata until the edge at 350 ns. The table can be written at any time,
also while transmitting.

The default table is the function default_word, between the markers "BEGIN default table" and "END
default table". That block, and the same words as .param lines in benches/phase_words.inc, are written
by tools/phase_table.py from the codes bench at tt, and are not edited by hand. The codes bench gives
each code's carrier its default word, and the logic bench holds the RTL's table equal to that file. In
this revision both hold the words from the codes bench at tt on commit ed8d155, from 69 for code 0
(17.25 deg) down to 0 for code 15.

## Timing at the pins

| item | value |
|---|---|
| clock period | 100 ns |
| every input but clk valid before the rising edge | 70 ns (input delay of 30 ns) |
| every input but clk held after the rising edge | 0 ns |
| d, phase and table_rdata valid after the rising edge | 70 ns (output delay of 30 ns), into 20 fF a pin |

The baseband launches its inputs on the same clock edge, so no hold time is asked of it. The flow pays
for that with delay cells on the data inputs.

## Logic bench

`make logic` (the bench `logic` of signoff/polar_pa.toml) runs benches/logic/run_logic.sh, which
compiles with `iverilog -g2012 -Wall` and stops on any compiler message. It prints two figures.

`failures` comes from benches/logic/env_if_tb.sv. The testbench drives env_if and
model/polar_pa_model.sv, with phase driving the model's word, from a 10 MHz clock, a seeded random
code stream (seed 20251, 400 cycles) and a second code in some cycles after the sampling edge. tx_en is
low at the start and then for two, eleven and three edges, and pulses between edges where the register
must not see it. Reset is asserted between edges three more times. The model reads the hand-written
tables in tests/cases/logic_tables.txt.

The table port writes every entry in three sweeps (from cycles 3, 119 and 267), each with a seeded random
word that differs from the entry's current and default words, so that a reset that failed to restore an
entry would show. It reads every entry back in a sweep from cycle 19 and in one after each release of
reset. In the other cycles a quarter of the edges write a random entry, and every fifth edge writes the
entry of the code that the same edge sends. In some cycles table_we pulses between edges. The bench
keeps a reference table, loaded with the default words from benches/phase_words.inc (given as
+words=PATH), and counts a failure for each of these:

| check | bound |
|---|---|
| d, phase and table_rdata against a reference register and the reference table, after each edge and between edges | exact, no x or z |
| in reset, d, phase and table_rdata against 0, code 0's default word and 0 | exact |
| each entry read back after a reset against its default word in benches/phase_words.inc | exact |
| a bit of d, phase or table_rdata moves only after a rising edge of clk or after rst_n falls | within 1 ns |
| the bits of d that move at one edge move together | within 0.1 ns |
| the model's amplitude against its table at the code on d, once d has been steady for 80 ns | 2 mV |
| the model's phase against its table's phase at the code on d, relative to code 0, plus 0.25 deg times the signed word, once d and phase have been steady for 80 ns | 0.01 deg |

A run with fewer checks of any kind than planned counts as a failure too. A run counts 804 checks of d,
phase and table_rdata each, 23 in reset, 19 edges with tx_en low, 48 restored entries, 168 writes (160 of
them while transmitting, 55 to the entry of the code sent), 397 amplitudes and 397 model phases.

The words file is read strictly: every line must be a comment, a .param line or its continuation, with
pd_lsb_deg equal to 0.25 and pd_word_0 to pd_word_15 each once, whole numbers from -128 to 127. Before
the real run, run_logic.sh gives the bench a copy with pd_word_9 missing and a copy with pd_word_4
garbled, and fails unless both stop the bench with the reader's message.

`reset_x` comes from benches/logic/env_if_reset_tb.sv, which counts every bit of d, phase and
table_rdata that is x or z. It looks after rst_n is asserted with every input unknown (clock, code,
tx_en and the table port) and no clock edge, while the inputs toggle and return to unknown, with the
clock running in reset, after release with the clock running and the table being written, and after a
second reset from a running state.

The planted fault tests/faults/table_addr_swap.patch swaps bits 0 and 1 of the table's write address.
On a copy with it applied, run_logic.sh printed failures = 561, every one a word that read back or left
on phase wrong; reset_bit3.patch on a copy gave failures = 35 and reset_x = 18.

## Flow

flow/run_flow.sh runs env_if through the stock OpenROAD flow on ihp-sg13g2 (flow/config.mk,
flow/constraint.sdc), writing everything into the folder it is given (build/flow by default). The flow
repairs and times the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5%
derate and a hold margin of 0.1 ns. Afterwards flow/slack.tcl reports the worst slack of each path
group at each corner on the routed, extracted design, and tools/flow_figures.py prints the worst of
them together with the detailed router's last violation count. The die is 220 um square with a core
of 180 um, placed at a density of 0.55. The flow's port buffers are left out.

| figure | value | at |
|---|---|---|
| worst setup slack | 65.65 ns | slow |
| worst hold slack | 0.097 ns | fast |
| violations after detailed routing | 0 | |
| cells | 804: 148 sg13g2_dfrbpq_1, 98 sg13g2_mux2_1 and 49 sg13g2_mux4_1, 70 sg13g2_dlygate4sd3_1 for hold, 134 buffers, 305 other gates | |
| design area | 16375 um2, 52% of the core | |

These figures are the flow view from `signoff sim signoff/polar_pa.toml flow --corner tt -j 2` on
commit 44665d5. That run took 119 s on the wall and 169 s of CPU (156 s user, 13 s system), 65 s of
the wall time in the detailed router. The hold repair aims at 0.1 ns and stops 3 ps short of it at
the fast corner, which the hold row (at least 0 ns) does not mind. With the same words, the 160 um
core at a density of 0.65 routed clean as well, but its detailed router took 112 s.

## Gate netlist in the walk

`make env_if` runs the flow into build/flow and compiles its routed netlist (6_final.v) in Icarus
with the kit's cell models (sg13g2_stdcell.v) into build/env_if/env_if.vvp. The walk bench
(benches/walk.sp) runs that netlist inside ngspice's d_cosim, which connects the module's ports in
their order in the netlist and each bus MSB first. In the netlist that the flow writes, the single-bit
ports come first, and the order is that of ENV_IF_PORTS in the Makefile, and `make env_if` fails if the netlist's order differs.

Bridges join the netlist to the analog pins. Each input switches at half the supply, 0.19 ns late,
which is the flip-flop's clock-to-Q time at a light load in the kit's typical Liberty, and each output
drives its pin with the Liberty's intrinsic edge (17 ps rising, 15 ps falling) through 2.4 kohm. That
resistance lies between the 2.8 kohm and 2.1 kohm that sg13g2_dfrbpq_1's rising and falling 20-80%
transitions give against load. The DAC's code inverters and a 10 fF wire estimate load each d pin, and
a 10 fF wire estimate each phase pin. The walk never writes the table, so table_we, table_addr and
table_wdata are held low through the same input bridges from one 0 V source behind 50 ohm, and env_if
runs its default table. table_rdata is left unbridged.

We run the gates through d_cosim because the kit's transistors made the walk too slow for CI. The
first 300 ns of the walk at tt took 220 s of analysis with env_if's gates on transistors (11 cells, an
earlier revision), against 78 s with the DAC pins driven from sources and 82 s through d_cosim.

ngspice lowers its truncation-error tolerance trtol from 7 to 1 for the whole circuit as soon as an
XSPICE device is present. In the walk that raised the time points by 1.7 times, so the deck sets
xtrtol to 7, the value every other bench runs at.

## Phase in the walk

The carrier of the walk is a behavioural source of the bench, 0.4 V peak at 2.44 GHz behind 50 ohm,
standing for the phase modulator outside the IP. It leads by the signed word on the phase pins times
pd_lsb_deg (from benches/phase_words.inc), as the codes bench applies a word. The pins are weighed as
voltages over the supply, so during the pins' edge the word moves smoothly from the old value to the
new one instead of jumping. A deck outside the project ran the bench's logic and modulator on a routed
netlist whose default words were random and nonzero: in each of the 21 samples the word was the
default word of the code on the DAC, code 0's in the sample with tx_en low and in reset, and the
carrier led by exactly that word times 0.25 deg.

`polar_meas.py walk --phase-ref 15` takes each carrier cycle's phase from the same per-cycle phasors as
the envelope. It prints, for every step of more than one code, the largest phase difference from the
ramp's settled phase at code 15 over the cycles from that step's settle time to the end of its sample
(phase_err_deg_16, _17 and _18, the last cycle alone where a step never settles), the largest of them
(phase_err_max_deg) and the spread of the ramp's settled phases over its sixteen codes
(phase_spread_deg). No row judges them yet.

| figure | tt, default words | tt, words of zero |
|---|---|---|
| phase_err_deg_16 (15 to 0) | 3.01 deg | 17.2 deg |
| phase_err_deg_17 (0 to 15) | 0.15 deg | 0.15 deg |
| phase_err_deg_18 (15 to 7) | 0.22 deg | 2.82 deg |
| phase_spread_deg | 0.21 deg | 17.2 deg |

Both columns are from `signoff sim signoff/polar_pa.toml walk --corner tt -j 1` on the extracted stage
through env_if's routed netlist: the first on commit 44665d5 with the default words of ed8d155, the
second on commit af7c455, whose table still held zeros, so it shows the stage's own AM-PM. The walk's
other figures equal the README's at tt in both (settle_max_ns 57.7 ns, 15 steps up and 2 of 2 in the
middle).

With the words applied, the ramp's settled phases lie within 0.21 deg of one another, but the 15 to 0
step is still 3.0 deg off when its amplitude has come within half an LSB (29 ns after the step). The
word changes on the clock edge, while the stage's own phase follows the envelope's tail, which at
code 0 lasts some 80 ns: the error is 9.4 deg 10 ns after the step, 2.9 deg after 30 ns, 0.5 deg after 60 ns and
0.04 deg at the end of the sample. A table of settled words cannot follow that tail.

The run with the default words took 406 s of analysis (6 min 51 s on the wall), 9% over the 373 s that
the README gives for the walk, and the run with zeros 397 s. A copy of the deck with zeros and the
carrier from the former sine source took 394 s and 270596 time points against 270600, so the
behavioural carrier itself costs under 1%.
