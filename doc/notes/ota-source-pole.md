# Source pole, mirror doublet and the output capacitor

With a pair of 10 um2 or more, Cgs1/2 is 15 to 25 fF, and with 150 kOhm from
the string and tree the pole on inp lies near 50 to 70 MHz. The published
follower has f_u of about 29 MHz, so that pole would sit at 2 f_u. A mirror
at L of 2 um held its pole to 3.5 f_u even after the output was loaded to
bring f_u down to 5 MHz.

Cause: f_u was set by the load alone, and both the source pole and the mirror
pole scale with the device area that the offset needs.

Fix: the mirror length went to 0.5 um, which moved its pole above 6 f_u, and
a MIM capacitor on out sets f_u. The first cut used 680 fF at a 4 uA tail,
which cost 140 to 175 ns of slew in the wake-up. The stab bench through the
real string and tree then showed 84 degrees at tt, since above 10 to 20 MHz
the source impedance falls to the 10 kOhm of the tree path. The capacitor
went to 450 fF and the tail to 8 uA (two M5 units), which gave f_u of 15 to
27 MHz and a phase margin of 77.8 degrees or more at the five corners (stab
bench, schematic), with the slew cut to about 50 ns.
