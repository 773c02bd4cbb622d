# Output spike at en_buf

In the CI run of the first cut, vout jumped to 0.72 V (tt) and 0.83 V
(ff_hot) for about 2 ns at the first gated edge after pd release, 30 ns before
the pull-down let go. Ready was low, so no row failed.

Cause: in power-down the output switch isolates the 450 fF amplifier node,
which then leaks up toward vdd through the mirror. When en_buf closes the
switch, that charge is shared onto vout faster than the pull-down can hold it.

Fix: an NMOS (W 0.5 um, L 0.5 um, gate on en_buf_b) clamps the amplifier node
to vss in power-down. The long channel keeps its leakage into the node small
once it is released. The top bench reports the largest |vout| from pd release
until pull_dn falls as `top.held_mv`, and the row `held_at_wake` holds it
below 50 mV at every corner. The figures are in the README.
