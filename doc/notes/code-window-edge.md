# Code bench windows and the tree-on-pins fault

The planted fault that wires the tree to the code pins stopped being
caught once the pins were driven through the bench's pin driver. The code
bench's post gave no figure: "never settles within 1.6 mV" at the end of
the first window (CI run at 371202f, clean clone). An error is not a missed
row, so the fault check failed.

Cause: with the tree on the pins, vout moves within 0.1 ns of the start of
the code's edge, before the pins cross mid-rail, where the measurement ended
the window. The last sample of the window was therefore 2.8 mV off the
window's final value.

Fix: `benches/measure.py` ends every window 0.2 ns before the pin crossing
that ends it, so a move that comes with the edge is judged in the next
window. On a copy with the fault, the code bench at tt then gave a hold of
28.7 mV and a ready lead of -47.1 ns, both missed, against 0.027 mV and
10.6 ns without it (`signoff sim` of the code bench, schematic blocks with
the extracted string). Two pytest cases cover a move with the edge and a
move 1 ns before it, which still fails as unsettled.
