# Mirror headroom at 8 uA

After the tail went from 4 uA to 8 uA, the sizing script reported
VSD4 - VDsat4 of 0.099 V at the crossings fs at 105 C and ff at 105 C and
1.14 V, against the 0.1 V that the script holds (sizing script, from the
lookup tables).

Cause: at 105 C the mirror runs near the floor of VDsat in weak inversion,
so doubling its current raised VDsat4 by a few millivolts, and the top of the
input range leaves only vdd - vout = 0.243 V for it.

Fix: M3 and M4 went from 40 um to 52 um. The margin is 0.100 V at ff at 105 C
and 1.14 V and 0.102 V at ss_hot, and the mirror pole stays above 3.4 f_u.
A wider mirror gains little more here, since VDsat4 is close to its floor.
