# Power gate of the sequencer

## 1 Failure

The power-down row held on nominal devices only. At ff_hot the power bench
gave 0.979 uA against the limit of 1 uA, and 30 mismatch samples gave 0.972
to 1.031 uA, 18 of them over the limit. The sequencer's standard cells drew
0.81 uA of it (pd_blocks bench, operating point at ff_hot; all three
figures from the design review's runs on the schematic blocks with the
extracted string), and their
leakage grows with threshold mismatch.

## 2 Fix

The sequencer now runs on a gated rail, vdd_g, behind the hand-written block
`ondac_pgate`. Its header (four PMOS of 4 um by 0.25 um) is off while pd is
1, and an NMOS holds the rail at vss, so the header's leakage flows into
that NMOS and the cells draw nothing. At pd release a rail sensor sets a
latch, and the sequencer's reset (its pd input) falls about 1 ns after the rail has reached 90 % of vdd. The latch is
cleared only by pd, so a dip of the rail under load cannot reset the
sequencer. The enables are driven again from vdd by AND gates, the code and
ready are clamped low on their lines, and pull_dn is the OR of the
sequencer's pull_dn and the reset.

## 3 What went wrong on the way

Enables taken straight from the gated rail moved vout by 1.7 mV while ready
was high (top bench at tt, ready_hold_mv 1.66 mV, ready lead -0.006 ns;
`signoff sim`, schematic blocks with the extracted string). The rail dips by
up to 10 % of vdd for about 0.5 ns on each clock edge (pgate bench at
ff_hot), and
en_bias and en_buf switch the bias and the follower's tail. Re-driving the
enables from vdd by the AND gates brought the hold figure back to 0.03 mV
(top bench at tt, same kind of run).

An always-on OR of clk and the reset in front of the sequencer (a clock
hold on vdd) made the top bench stop at ff_hot with 'timestep too small' on
a clock edge. The generated deck of that run (schematic blocks with the
extracted string) was changed and run again in ngspice at ff_hot, with the
results below.

| change to the power gate                         | result                      |
|--------------------------------------------------|-----------------------------|
| none (four header units, 0.2 pF on the rail)     | stopped at 3.3125 us        |
| six header units, 0.6 pF                         | stopped at 2.40625 us       |
| six header units, 1 pF                           | stopped at 3.3125 us        |
| four header units, 1 pF                          | ran through, 41,243 iterations |
| OR with 2 um devices at 0.13 um                  | stopped at 3.625 us         |
| no always-on OR, clk straight to the sequencer   | ran through, 36,099 iterations |

Every stop fell on a rising clock edge. The sequencer's first cell is
already the OR of clk and its reset, and the Icarus benches showed that the
always-on OR changed no logic, so it was left out.

The first version of the top bench's rail-up measurement ran its short
transient on to 90 ns, and that run stopped on 'timestep too small' 0.6 ns
after the reset's release at tt. The measuring run now stops as soon as the
reset has fallen.

Left to leakage, the rail rested at 7 mV at ff_hot and 180 mV at ss_cold,
on currents of femtoamperes at -40 C, and the whole macro's operating point
at ss_cold failed after gmin and source stepping (top bench). The NMOS that
now holds the rail at vss in power-down gives its nodes a level, and with
rshunt of 1e13 Ohm in the decks the operating point converges by gmin
stepping at every corner.

## 4 Result

The power bench gave 0.216 uA at ff_hot on nominal devices, and the pdown
bench 0.211 to 0.234 uA on 30 mismatch samples with the pins' leakage
counted (CI run at 0bf5d9b). The pgate bench gave the rail at 90 % of vdd
1.0 to 1.6 ns after pd falls and the reset's release 2.0 to 3.0 ns after it,
at 99.5 % of vdd or more, at the five corners (`signoff sim`, schematic
blocks with the extracted string).
