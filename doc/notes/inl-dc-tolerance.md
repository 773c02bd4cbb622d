# False DNL from the simulator's tolerance

The first inl run at tt reported a DNL of 0.29 LSB and steps from 0.69 to
1.24 LSB with no mismatch at all (inl bench, schematic).

Cause: the default relative tolerance of ngspice (1e-3) lets each operating
point of the code sweep land up to about 0.8 mV from the solution, a quarter
of an LSB.

Fix: the inl deck sets reltol = 1e-6 and vntol = 1e-8. The same run then gave
a DNL of 0.006 LSB and an INL of 0.09 LSB.
