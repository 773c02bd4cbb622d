# ondac_seq RTL flops left unknown with pd high from time zero

## 1 Failure

In the first RTL testbench run, pd was 1 from time zero. Every output held its
power-down value, but after pd fell en_buf, pull_dn and ready were unknown and
stayed unknown. The gate-level run of the same testbench passed.

## 2 Cause

The RTL flops use `always_ff @(posedge gclk or posedge pd)`. A variable that
is initialised to 1 produces no edge at time zero, and in power-down the gated
clock is held static, so the reset branch never ran. The kit's flop models
(sg13g2_dfrbpq_1) treat RESET_B as a level and reset at once, as the
transistors do.

## 3 Fix

The testbench starts pd at x and drives it to 1 at 0.05 ns, which matches pd
leaving an unknown level while vdd ramps. In the RTL, ready, en_bias and
en_str are gated with pd, but en_buf and pull_dn come from the flops alone,
so an RTL run with no edge on pd still leaves those two unknown. The reset
test and the sequencer bench around the model therefore start pd at x, and
they also run on the synthesised netlist, whose flop models reset on the
level. The unknown-output check covers every output from 0.01 ns on.
