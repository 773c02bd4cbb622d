# Lean sequencer and registered code

The first sequencer held 48 cells with 13 flops and 2 clock gates (624
transistors, two thirds of the whole-circuit run), and the tree took the d
pins directly. A code change about 0.3 ns before a counting edge could load
the code while the count did not clear, and a 10 ns pulse of d between edges
moved vout with ready high again.

Cause: the count and the code register took the change on different edges,
and nothing kept a short pulse on d from reaching the tree.

Fix: the count is a 3-bit Gray code with out_on and pending in flops of their
own (5 flops), and the code register is a bank of 6 latches fed by a sample
bank of 6 latches. A change drops ready at once. The sample bank takes d in
the low phase after the next edge, and the code bank loads it only after an
edge that finds d still equal to the sample a whole period later. The count
restarts on that edge, and ready rises at the following low phase of the
gated clock after five more edges. Both banks and the flops are cleared by
pd.

Result: 54 cells and 626 transistors. The flops went from 13 to 5, but the
registered code added 12 latches, so the transistor count did not fall. The
cell budget is tested in `tests/test_seq.py`. The whole-circuit run time
therefore did not fall with the sequencer (doc/notes/top-run-time.md). The
power-down current at ff_hot is given in the README from the power bench of
the CI run.
