# ondac_seq power-down current at ff_hot

## 1 Result

The synthesised sequencer (48 cells) was simulated on the kit's transistors at
ff_hot (mos_ff, 1.26 V, 105 C) with pd = 1 and clk running at 32 MHz with 1 ns
edges. Its average supply current over ten clock periods is 0.723 uA. With clk
held low the same deck gives 0.722 uA, so the clock adds about 1.5 nA and the
static gate ahead of sg13g2_lgcp_1 works as intended. The rest is leakage, and
the figure is not far under the 1 uA that the specification allows for the
whole macro in power-down.

## 2 Cause

Leakage scales with the transistor width of the cells and hardly with their
state (a sg13g2_dfrbpq_1 leaks 33 to 36 nA at ff_hot for every combination of
CLK and D). The table below gives the leakage per cell type, taken from one
transient with a separate supply source on every cell.

| cell             | count | leakage (nA) |
|------------------|------:|-------------:|
| sg13g2_dfrbpq_1  |    12 |          404 |
| sg13g2_mux2_1    |     4 |           67 |
| sg13g2_xor2_1    |     3 |           38 |
| sg13g2_and2_1    |     4 |           38 |
| sg13g2_lgcp_1    |     1 |           36 |
| other 24 cells   |    24 |          138 |
| total            |    48 |          722 |

The code register with its hold multiplexers and comparator accounts for about
half, and the six step flops (SETTLE = 4) for most of the rest.

## 3 Fix

The hold multiplexers of the code register were replaced by a second kit
clock gate (sg13g2_lgcp_1) that stops the register's clock while every step
is set, with the same function. With SETTLE = 5 the sequencer has 13 flops
and two clock gates, and it drew 0.716 uA at ff_hot in the whole macro (power
bench with a separate supply for each block, schematic). The follower's
power-down switches and long select drivers brought the whole macro to
0.871 uA at ff_hot (power bench, schematic, CI run), under the 1 uA of the
specification with 13 % margin.

Every stored bit still costs a flop of about 34 nA, so the sequencer remains
the largest share. A binary settle counter, latches for the code register, or
a supply switch for the sequencer with its outputs held by pd are the options
left, and only the last brings the figure well under 1 uA.
