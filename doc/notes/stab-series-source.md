# Stability bench without the M2 gate load

The first stability bench broke the loop at vfb with a 1 GH inductor and fed
the test signal through 1 F. vout then carried cload and its wire estimate but
not the gate of M2 (15 to 25 fF effective), so the pole of the output switch
came out 25 to 30 % higher than in the closed loop.

Cause: the break point sat on the low-impedance side of the loop with the
gate on the other side.

Fix: a series AC source between vout and the M2 gate. The gate is the
high-impedance side, so it still loads vout and -v(vout)/v(vfb) is the loop
gain. At fs_cold, where the margin is lowest, the series-source bench gave
79.75 degrees at code 0 (schematic, one run at that corner). A one-off
Middlebrook run on the schematic of both voltage and current injection at tt gave 84.1, 86.2
and 87.2 degrees at codes 0, 32 and 63, which agrees with the series source
within a few degrees. The margins at every corner are in the README.
