# Power-down current of the lean sequencer

The first sign-off run of the lean sequencer gave 1.134 uA in power-down at
ff_hot (power bench, extracted string, schematic elsewhere), over the 1 uA
limit. The first cut had given 0.875 uA in its CI run (schematic).

Cause: two things. The amplifier node clamp drew 165 nA through M2 in an
operating point of the power deck (schematic, extracted string)
(doc/notes/amplifier-node-spike.md). The sequencer itself draws more than
before. An operating point of its netlist at ff_hot in power-down, with a
0 V source on the supply of every cell, gave 0.879 uA: 12 latches 386 nA,
5 flops 169 nA, and 27 gates 325 nA. The registered code added 12 latches of
about 32 nA each, while the flops fell from 13 to 5.

Fix: the node is held at vdd in power-down and clamped to vss only between
en_buf and the pull-down's release. The tree's select inverters went from L
0.25 um to 0.18 um, where the kit's devices leak least (the tree drew 90 nA
at 0.25 um and 63 nA at 0.18 um in the same operating point), and the output
switch from 0.13 um to 0.18 um (the follower drew 72 nA and 55 nA). The
power bench at ff_hot then gave the figure in the README. The sequencer's share is near its floor
for this architecture, so the margin to 1 uA stays small.

A code bank of plain latches without reset would save about 25 nA more
(latch-alone operating points at ff_hot: 27 to 30 nA for a plain latch, 27
to 37 nA for one with reset, for D at 0 and 1). It
was tried and left out, because the code outputs would then stay unknown
through the first power-down, which the sequencer's Icarus bench counts as
unknown outputs.
