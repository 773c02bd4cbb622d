# Output spike at en_buf

In the CI run of the first cut, vout jumped to 0.72 V (tt) and 0.83 V
(ff_hot) for about 2 ns at the first gated edge after pd release, 30 ns before
the pull-down let go. Ready was low, so no row failed.

Cause: in power-down the output switch isolates the 450 fF amplifier node,
which then leaks up toward vdd through the mirror. When en_buf closed the
switch, that charge was shared onto vout faster than the pull-down could hold
it.

First fix: an NMOS with its gate on en_buf_b clamped the node to vss for the
whole of power-down. The top bench then held vout below 26 mV from pd release
until the pull-down let go, at all five corners (first sign-off run of the
lean sequencer, extracted string, other blocks from their schematics). The power bench at ff_hot,
however, gave 1.134 uA against the 1 uA limit. An operating point of the power
deck (schematic, extracted string) with a 0 V source in series with the clamp showed 165 nA into it. M1,
with its gate at vsel = vref_lo, holds the tail near 0.62 V in power-down,
and a node held at vss let M2 conduct from the tail into the clamp.

Second fix: two NMOS in series, gated by en_buf and pull_dn, clamp the node
only from the first gated edge until the pull-down lets go, one clock period,
and the output switch closes with the pull-down's release instead of with
en_buf. A first version left the node floating in power-down. The top bench
of a CI run then stopped in its operating point at ss_cold and with
'timestep too small' at 1.16 us at tt, and a PMOS header above the mirror, tried for the leakage
of the floating node, made no difference to either. The node is now held at
vdd in power-down by a small PMOS, where M4 has no drain voltage and M2 is off
by 0.62 V, and the header is gone. The clamp (two devices of W 2 um, L
0.25 um) clears the node in about 10 ns at ss_cold against the 8 uA of M4, by a hand estimate; the held figures of the top bench in the README show that it is cleared in time.
The row `held_at_wake` holds `top.held_mv` below 50 mV at every corner, and
the figures are in the README.
