# Code-step windows shorter than the ready delay

A top run at tt with SETTLE = 5 gave no figures: the measurement stopped on a
code-step window that ended 133 ns after ready, under the 150 ns that it held
for a final value (top bench, schematic).

Cause: after a code change while ready is high, ready returns SETTLE + 2
gated edges later (about 220 ns), and the 350 ns windows of the first
timeline left too little after it.

Fix: the code-step windows went to 400 ns, and the measurement holds 100 ns
after ready for a code step (the final value is the mean of the last 50 ns),
and 500 ns for a wake-up at code 63.
