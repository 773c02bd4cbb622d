# Power-down leakage through the follower

In power-down at ff_hot the first cut of the follower drew 0.40 to 0.43 uA
(follower bench), and the whole macro 1.05 uA (power bench at ff_hot,
schematic), over the 1 uA of the specification.

Cause: vout is pulled to vss while vsel rests at vref_lo, so M1 conducts and
M2, reverse-biased with VGS = 0, leaks from the tail node into the pull-down.
M4 mirrors the current of M3 into vout as well. The low-VT pair at 105 C
conducts enough for this to matter, and nothing in the follower opened the
path because its ports carried no enable. The long tree drivers and local
inverters at L = 0.13 um added about 0.15 uA more.

Fix: ondac_ota took an en_buf port. A PMOS in the M2 drain opens the path
(it sits outside the headroom of M1 and M4), and a PMOS holds the mirror gate
at vdd so that M4 is off. The follower bench then gave 0.12 uA for the
follower and bias at ff_hot. The tree drivers and the local inverters of the
follower and bias went to L = 0.25 um and minimum width.

A device-level operating point at ff_hot in power-down (follower and bias
alone) then showed 74 nA through M1 and the two M5 units. M1 follows vsel and
holds the tail near 0.65 V, where M5 at VGS = 0 still conducts. A second
version moved the cut: a PMOS switch now sits between the drains of M2 and M4
and vout, where it carries no DC current, and an NMOS switch sits between the
tail and M5, where it takes about 4 mV of the 0.18 V bottom margin. The
follower and bias then drew 0.059 uA at ff_hot (follower bench, schematic).

A clamp later went on the node between the tail switch and M5, which holds it
at vss in power-down instead of leaving it to leakage. With the clamp, three
short whole-circuit runs that had stopped with a zero time step when en_buf
rose passed that point (top deck to 1.2 us at tt, ss_hot and ss_cold). The
follower and bias drew 0.052 uA at ff_hot with the clamp (operating point of
the two blocks in power-down, schematic).
