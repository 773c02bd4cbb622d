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

Not done. The cell count cannot drop much while the code is stored and the
steps remain a shift register, because every stored bit costs a flop of about
34 nA. The options are a binary settle counter once SETTLE exceeds about 6,
latches (sg13g2_dlhrq_1) for the code register, which leak about 20 % less
than flops, or a supply switch for the sequencer with isolation of its
outputs in power-down. The last option is the only one that brings the figure
well under 1 uA, and it changes the power-down scheme of the macro.
