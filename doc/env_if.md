# env_if, the envelope interface

env_if sits between the baseband and the DAC pins d0..d3 of env_dac. It registers the 4-bit envelope
code on the rising edge of the 10 MHz envelope clock, so the four DAC bits switch together once per
sample, and it holds the DAC at code 0 while the transmitter is off or in reset. The RTL is
rtl/env_if.sv, one register of four bits.

| port | direction | function |
|---|---|---|
| clk | input | envelope clock, 10 MHz, one code each 100 ns |
| rst_n | input | asynchronous reset, active low |
| tx_en | input | transmit enable, sampled on the rising edge of clk |
| code[3:0] | input | envelope code from the baseband |
| d[3:0] | output | code at the DAC pins, registered |

In normal operation d takes the code that was present at the rising edge of clk, one sample later. An
edge with tx_en low loads 0, and an asserted rst_n clears d at once, without a clock. For example, with
tx_en high, a code of 9 at the edge at 350 ns appears on d about 0.42 ns after that edge (gates on
transistors at tt) and stays until the next edge at 450 ns.

## Timing at the pins

| item | value |
|---|---|
| clock period | 100 ns |
| code, tx_en, rst_n valid before the rising edge | 70 ns (input delay of 30 ns) |
| code, tx_en, rst_n held after the rising edge | 0 ns |
| d valid after the rising edge, for the DAC | 70 ns (output delay of 30 ns), into 20 fF a pin |

The baseband launches its code on the same clock edge, so no hold time is asked of it. The flow pays
for that with a delay cell on each data input.

## Logic bench

`make logic` (the bench `logic` of signoff/polar_pa.toml) runs benches/logic/run_logic.sh, which
compiles with `iverilog -g2012 -Wall` and stops on any compiler message. It prints two figures.

`failures` comes from benches/logic/env_if_tb.sv. The testbench drives env_if and
model/polar_pa_model.sv with a 10 MHz clock, a seeded random code stream (seed 20251, 400 cycles) and
a second code in some cycles after the sampling edge. tx_en is low at the start and then for two, eleven
and three edges, and pulses between edges where the register must not see it. Reset is asserted between
edges three more times. The model reads the hand-written tables in
tests/cases/logic_tables.txt. The bench counts a failure for each of these:

| check | bound |
|---|---|
| d against a reference register, after each edge, between edges and in reset | exact, no x or z |
| a bit of d moves only after a rising edge of clk or after rst_n falls | within 1 ns |
| the bits of d that move at one edge move together | within 0.1 ns |
| the model's amplitude against its table at the code on d, once d has been steady for 80 ns | 2 mV |

A run with fewer checks of any kind than planned counts as a failure too.

`reset_x` comes from benches/logic/env_if_reset_tb.sv, which counts every bit of d that is x or z. It
looks after rst_n is asserted with code and tx_en unknown and no clock edge, while code and tx_en
toggle and return to unknown, with the clock running in reset, after release with the clock running,
and after a second reset from a running state.

## Flow

flow/run_flow.sh runs env_if through the stock OpenROAD flow on ihp-sg13g2 (flow/config.mk,
flow/constraint.sdc), writing everything into the folder it is given (build/flow by default). The flow
repairs and times the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5%
derate and a hold margin of 0.1 ns. Afterwards flow/slack.tcl reports the worst slack of each path
group at each corner on the routed, extracted design, and tools/flow_figures.py prints the worst of
them together with the detailed router's last violation count. The floorplan is 100 um square,
because the stock power grid needs a core about 60 um wide. The flow's port buffers are left out.

| figure | value | at |
|---|---|---|
| worst setup slack | 68.50 ns | slow |
| worst hold slack | 0.104 ns | |
| violations after detailed routing | 0 | |
| cells | 18 (4 sg13g2_dfrbpq_1, 4 sg13g2_and2_1, 7 sg13g2_dlygate4sd3_1 for hold, 3 sg13g2_buf_2 in the clock tree) | |

These figures are from `signoff sim signoff/polar_pa.toml flow`; the README has those of the CI run.

A run takes 45 s on the wall and 51 s of CPU (37 s user, 14 s system) on this machine.

## Gate netlist in the walk

`make env_if` runs the flow into build/flow and compiles its routed netlist (6_final.v) in Icarus
with the kit's cell models (sg13g2_stdcell.v) into build/env_if/env_if.vvp. The walk bench
(benches/walk.sp) runs that netlist inside ngspice's d_cosim. Bridges join it to the analog pins:
each input switches at half the supply, 0.19 ns late, which is the flip-flop's clock-to-Q time at a
light load in the kit's typical Liberty, and each output drives its pin with the Liberty's intrinsic
edge (17 ps rising, 15 ps falling) through 2.4 kohm. That resistance lies between the 2.8 kohm and
2.1 kohm that sg13g2_dfrbpq_1's rising and falling 20-80% transitions give against load. The DAC's
code inverters and a 10 fF wire estimate load each pin.

We would rather run the gates on the kit's transistors, and `make env_if_spice` writes the netlist as
the SPICE subcircuit env_if_gates (tools/gates_spice.py), with ports
`vdd vss clk rst_n tx_en code0 code1 code2 code3 d0 d1 d2 d3`. On transistors it made the walk too slow
for CI. The first 300 ns of the walk at tt took 220 s of analysis with the gate netlist on transistors (its 11 cells before the hold cells),
against 78 s with the DAC pins driven from sources, so the whole walk would take about 30 minutes a
corner, 150 CPU minutes over the five corners. Through d_cosim the same 300 ns took 82 s.

ngspice lowers its truncation-error tolerance trtol from 7 to 1 for the whole circuit as soon as an
XSPICE device is present. In the walk that raised the time points by 1.7 times, so the deck sets
xtrtol to 7, the value every other bench runs at.

The SPICE subcircuit was run once at tt with a deck outside the project (11 cells, before the hold
cells were added): every input driven through 50 ohm with 0.5 ns edges, 20 fF on each d pin, fifteen
clock cycles. d followed the code one edge later at all fifteen edges, 0.41 to 0.42 ns after clk
crossed half the supply, with the bits moving within 12 ps of one another. Two edges with tx_en low
loaded 0, and a reset pulse between edges cleared d at once.
