# Run time and time-step failures of the whole-circuit bench

The first top run at tt took 18.5 minutes, and with a larger time step it
stopped with 'timestep too small' at the vref_hi node about 90 ns after the
first pd release (reltol 1e-3 and 3e-4).

Cause: the bench's maximum step was its 0.1 ns print step, which forced 64,000
time points through about 900 PSP transistors at about 40 ms a point. With the
default reltol the Newton iterations of the PSP devices did not converge at a
clock edge.

Fix: the print step went to 1 ns (the step control still shortens it at every
edge), reltol to 1e-4 for every bench, and the top and power decks use KLU,
which cut a further 20 % of the time. The timeline was shortened to the
windows that the measurement needs.
