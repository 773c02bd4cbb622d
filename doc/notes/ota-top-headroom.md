# Top headroom of the published sizing

The published 5T sizing was evaluated at 1.14 V by the sizing script
(lookup tables, schematic devices). Its mirror at gm/ID 5 puts VSG3 near
0.73 V, so at vin = 0.897 V the drain of M1 sits below its source
and no operating point with M1 in saturation exists at any corner.

Cause: the reference assumed a supply of 1.45 V or more.

Fix: the mirror runs in deep weak inversion (W 40 um, later 52 um, L 0.5 um,
gm/ID above 30 at -40 C), which lowers VSG3 to 0.29 to 0.41 V. The pair was shortened to
1.5 um, the shortest length that keeps VDS1 - VDsat1 above 50 mV at fs and
105 C (1.0 um gave 37 mV there, against the 50 mV needed).
