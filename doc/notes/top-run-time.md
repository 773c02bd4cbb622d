# Run time and time-step failures of the whole-circuit bench

The first top run at tt took 18.5 minutes. With a larger print step it
stopped with 'timestep too small' at the vref_hi node about 90 ns after the
first pd release (reltol 1e-3 and 3e-4). After the follower took its output
and tail switches, the same failure came back at three of five corners in the
CI run (tt at 4.38 us, ss_hot at 4.45 us, and ss_cold at 0.30 us at the bench's
bias mirror), and moved in time with every change of options (gmin of 1e-10,
rshunt, trapezoidal integration, a 0.5 ns step, 100 fF on the reference pins).

Cause: the bench's maximum step was its 0.1 ns print step, which forced 64,000
time points through about 900 PSP transistors at about 40 ms a point. The
failures went away with a looser current tolerance, which points at the
Newton iteration at the reference node, where the 24 um S_top carries 1.3 uA
at a fraction of a millivolt: at the default abstol of 1 pA it does not meet
the current balance of the large PSP devices, and the step is cut until it
collapses. This was inferred from the runs and not traced inside the model.

Fix: the print step went to 1 ns (the step control still shortens it at every
edge), reltol to 1e-4 and abstol to 1e-11 for every bench, and the top and
power decks use KLU, which cut a further 20 % of the time. With abstol at
1e-10 or 1e-11, ten runs that had failed before 0.35 us all passed 1.2 us
(top deck at tt, ss_cold and ss_hot, with and without the other options).
The timeline was shortened to the windows that the measurement needs.
