# Run time and time-step failures of the whole-circuit bench

The first top run at tt took 18.5 minutes. With a larger print step it
stopped with 'timestep too small' at the vref_hi node about 90 ns after the
first pd release (reltol 1e-3 and 3e-4). After the follower took its output
and tail switches, the same failure came back at three of five corners in a
CI run, and again at three corners with abstol at 1e-11. It moved in time
with every change of options (gmin of 1e-10, rshunt, trapezoidal
integration, 100 fF on the reference pins, abstol of 1e-11).

Cause: the bench's maximum step was its 0.1 ns print step, which forced 64,000
time points through about 900 PSP transistors at about 40 ms a point. Every
collapse of the time step fell 0.3 to 0.45 ns after an edge of the bench
clock, rising or falling, while the node named in the message was always the
first node of the bench. The standard cells switch there, and their inner
nodes that no device drives (a node of each flop sat at 1.33 V, above the
supply) are where the iteration is hardest. This was inferred from the runs
and not traced inside the models.

Fix: the print step went to 1 ns, and the step control was tightened with
trtol = 1 while the tolerances went to abstol = 1e-10 A and vntol = 1e-5 V
(reltol 1e-4, gear), for every bench. Two short runs that had failed at a
clock edge at 0.28 us and 0.34 us (tt and ss_hot) then passed 1.2 us with
either change alone. The top and power decks use KLU, which cut a further 20 %
of the time, and the timeline was shortened to the windows that the
measurement needs.

Open: with these options the CI run still stopped at ss_cold, at 3.65 us on
the code change from 32 to 0, while tt, ss_hot, fs_cold and ff_hot ran to the
end. The three rows of the top bench are open at that corner until the
convergence is mended.
