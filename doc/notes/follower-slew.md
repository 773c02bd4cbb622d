# Follower slew

After the pull-down lets go, the output switch joins the amplifier node and
vout, and the follower drives both from ground to the code's level. M2 is off
for most of that rise, so M1 carries the whole tail, M3 and M4 mirror it, and
M4 charges the node and the load. The own row `buffer_slew` asks for at least
20 V/us from 20 to 80 % of the wake-up to 4 LSB below the top code (model
bench). With the transmission-gate switch of 27f1bbd the follower gave 12.1
to 14.8 V/us, and the row missed at every corner. Three resized followers
(section 3) did not reach it. A boost of the tail during the slew (section
4) meets it at 27.9 to 36.6 V/us.

## 1 Cause

The slew is the tail current over the capacitance that M4 charges. A
frozen operating point of the follower and bias block at ss_hot (vin at
0.884 V, vout held at 0.4 V, schematic) gave the device capacitances below.
The capacitor and load values are the drawn ones at the ss_hot capacitor
corner (wcs, +10 %).

| part | capacitance at ss_hot |
|---|---|
| MIM capacitor on the node, 410 fF drawn | 451 fF |
| load | 50 fF |
| M4 gate-drain overlap, counted twice by the mirror (Miller) | 2 x 39 fF |
| M4 drain junction | 17 fF |
| M2 gate, rising from depletion as vout rises | 19 fF at 0.4 V, 49 fF at 0.6 V |
| switches, clamps, wire estimates | about 15 fF |
| total | about 650 fF |

The Miller term arises because the rising node pushes current through Cgd4
into the mirror's gate, which M3 then does not supply, so M4 sinks the same
amount. At 8 uA this gives 12.3 V/us, against the 12.1 V/us measured. The
sizing script's C_out counts the capacitor, the load and the drains of M2 and
M4, and leaves out the Miller term and M2's gate, so its I_tail / C_out
(14.8 V/us at ss_hot) is 20 % above the bench.

The 80 % point lies 177 mV below the final level, near the error of
I_tail / gm1 (0.15 V cold, 0.24 V hot) where the pair stops being fully
steered. The end of the window is therefore partly small-signal settling.

The model bench's step deck was also run alone on candidate netlists at
ss_hot. A line through the inverse slew against the drawn capacitor gave
the figures below.

| tail | capacitor drawn | slew at ss_hot | fit |
|---|---|---|---|
| 2 units, 8 uA | 410, 300, 200 fF | 12.09, 14.90, 18.88 V/us | 7.84 uA into the capacitor plus 198 fF |
| 3 units, 5 diode units, 12 uA | 410, 300 fF | 17.27, 21.29 V/us | 11.3 uA into the capacitor plus 202 fF |

About 200 fF besides the capacitor stays whatever the tail, so the capacitor
cannot shrink in proportion to the current it slews.

## 2 Limit set by the poles

The capacitor must hold the feedback pole at 5 f_u and the mirror doublet at
3 f_u at every corner and crossing (doc/sizing.rst, section 3). The feedback
pole is fixed by the pair's Cgs1 and the 30 kOhm source, and f_u rises with
gm1, so the least capacitor grows with the tail current. It binds at ff_cold,
where the pair runs at gm/ID of 13 and the capacitor is at its low corner
(-10 %), whereas the slew is lowest at ss_hot, with the capacitor 10 % high.
The sizing script, with the capacitor stepped by 10 fF, gave the least
capacitor below. The slew at ss_hot is the step deck's, with the capacitor
drawn as the next square on a 0.1 um grid (344, 421, 431, 505 and 522 fF).

| tail units / diode units | tail | least capacitor | bottom margin of M5, worst | slew at ss_hot |
|---|---|---|---|---|
| 2 / 5 | 8 uA | 340 fF | 80 mV | 13.64 V/us |
| 3 / 6 | 10 uA | 420 fF | 65 mV | 14.57 V/us |
| 4 / 8 | 10 uA | 430 fF | 77 mV | 14.45 V/us |
| 6 / 10 | 12 uA | 500 fF | 64 mV | 15.16 V/us |
| 5 / 8 | 12.5 uA | 520 fF | 52 mV | 15.22 V/us |
| 3 / 5 | 12 uA | 490 fF | 36 mV, below 50 | not run |

Note that the script's own figure for the least capacitor (330 fF at 8 uA)
is taken at the typical capacitor. With the capacitor at its low corner, 330
fF puts the feedback pole at 4.89 f_u at ff_cold.

By the fit of section 1, 20 V/us at ss_hot needs 176 fF with two tail units,
260 fF with 3 / 6 and 364 fF with 5 / 8. The script then puts the feedback
pole at 3.1, 3.4 and 3.8 f_u at ff_cold, against the 5 that the sizing holds.
The step deck gave 21.3 V/us at ss_hot for 3 / 5 with 300 fF, where the
bottom margin of M5 is also short.

## 3 Attempts

Each attempt kept every other device. The attempts were made as commits on
this branch and reverted, as listed below.

| attempt | commit | tail units | diode units | tail | capacitor drawn |
|---|---|---|---|---|---|
| before | 0aea553 | 2 | 5 | 8 uA | 16.5 x 16.5 um, 410 fF |
| 1 | 411c387 | 3 | 6 | 10 uA | 16.7 x 16.7 um, 420 fF |
| 2 | 8dce178 | 2 | 5 | 8 uA | 15.1 x 15.1 um, 344 fF |
| 3 | a0f6d35 | 5 | 8 | 12.5 uA | 18.6 x 18.6 um, 522 fF |

The model bench gave the slew and the model's wake-up error below.

| corner | before | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| tt | 13.65 V/us, 3.18 % | 16.61 V/us, 3.59 % | 15.34 V/us, 4.08 % | 17.62 V/us, 3.29 % |
| ss_cold | 12.34 V/us, (a) | 15.03 V/us, 2.56 % | 13.92 V/us, (a) | 15.90 V/us, (a) |
| ss_hot | 12.09 V/us, 3.57 % | 14.57 V/us, 4.01 % | 13.64 V/us, 4.48 % | 15.22 V/us, 3.80 % |
| fs_cold | 13.79 V/us, 2.49 % | 16.85 V/us, 3.02 % | 15.49 V/us, 3.20 % | 17.98 V/us, 2.85 % |
| ff_hot | 14.83 V/us, 4.80 % | 17.95 V/us, 5.00 % | 16.59 V/us, 6.01 % | 19.02 V/us, 4.35 % |

(a) The operating point of the wake deck failed at ss_cold ("Timestep too
small; initial timepoint"), so the bench gave no figures there. The slew is
that of the same run's step deck, read from its step.dat by the bench's own
step_parameters. With the power gate and top level of 7d84ee8 the same wake
deck ran through at ss_cold, so the failure came with 0aea553. The follower
moves it too, since attempt 1 ran through.

The other rows and figures are compared below. Settling is the model bench's
transistor wake-up at code 63, and the last four rows are from the sizing
script over every corner and crossing.

| figure | bench, corner | before | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|---|
| phase margin, worst code | stab, ss_cold | 80.26 deg | 79.92 deg | 79.37 deg | 80.69 deg |
| phase margin, worst code | stab, ss_hot | 83.52 deg | 83.66 deg | 83.03 deg | 84.40 deg |
| phase margin, worst code | stab, ff_hot | 83.19 deg | 83.28 deg | 82.73 deg | 83.99 deg |
| f_u | stab, ss_cold | 11.5 to 12.6 MHz | 12.8 to 14.1 MHz | 12.9 to 14.1 MHz | 12.5 to 13.7 MHz |
| A0 | stab, ss_hot | 27.05 to 28.59 dB | 26.73 to 28.47 dB | 27.05 to 28.59 dB | 26.31 to 28.27 dB |
| INL | inl, ss_cold | 0.096 LSB | 0.107 LSB | 0.096 LSB | 0.120 LSB |
| INL | inl, ff_hot | 0.070 LSB | 0.073 LSB | 0.070 LSB | 0.079 LSB |
| smallest step | inl, ff_hot | 0.943 LSB | 0.941 LSB | 0.943 LSB | 0.940 LSB |
| error at code 0 | inl, ss_cold | -0.77 mV | -1.03 mV | -0.77 mV | -1.31 mV |
| error at code 32 | inl, ss_cold | -5.26 mV | -5.68 mV | -5.26 mV | -6.17 mV |
| error at code 32 | inl, ff_hot | +5.89 mV | +5.75 mV | +5.89 mV | +5.62 mV |
| gain error | inl, ff_hot | -5.29 % | -5.37 % | -5.29 % | -5.48 % |
| output noise | noise, tt | 272.7 uVrms | 280.6 uVrms | 287.6 uVrms | 271.3 uVrms |
| active supply current | power, tt | 29.37 uA | 31.40 uA | 29.37 uA | 33.97 uA |
| follower, bias, total in power-down | pd_blocks, ff_hot | 66.2, 24.7, 216.0 nA | same | same | same |
| settling | model, ss_hot | 189.5 ns | 171.1 ns | 172.7 ns | 171.8 ns |
| settling | model, ff_hot | 163.4 ns | 148.5 ns | 150.4 ns | 148.3 ns |
| lowest A0 | script | 26.6 dB | 26.3 dB | 26.6 dB | 25.9 dB |
| bottom margin of M5 | script | 80 mV | 65 mV | 80 mV | 52 mV |
| feedback pole, lowest | script, ff_cold | 5.8 f_u | 5.0 f_u | 5.0 f_u | 5.1 f_u |
| mirror doublet, lowest | script, ff_cold | 3.7 f_u | 3.8 f_u | 3.2 f_u | 4.6 f_u |

Every figure above is from `signoff sim signoff/ondac.toml BENCH --corner C`
on the schematic blocks with the extracted string, after `make seq layout`:
the model bench at the five corners, stab at ss_cold, ss_hot and ff_hot, inl
at ss_cold and ff_hot with `--samples 0`, noise and power at tt and
pd_blocks at ff_hot. The extra units draw nothing in power-down, because the
diode's gate and the tail's foot are clamped to vss there. The phase margin
barely moves. The stab bench drives the loop through the real string and
tree, which the string and tree bench puts at 18 to 21 kOhm at 50 MHz
(doc/sizing.rst), against the 30 kOhm of the sizing rule.

## 4 Slew boost

The loop must be stable only at the tail current that it settles with, so
the tail is raised while the follower slews and brought back before the
small-signal settling. A one-shot in the follower switches a boost device
into the tail once the output switch has closed, and switches it out 35 to
41 ns after the pull-down's release at the five corners. The follower then
settles at 8 uA from the operating point that it has without the boost. The
devices of the design at 324ea56 are listed below.

| device | W / L (um) | purpose |
|---|---|---|
| xm5c | 5.5 / 1 | boost current, 10 to 16 uA, gate on vbn |
| xswb | 2 / 0.13 | ties the drain of xm5c to foot while boost is high |
| xbpc | PMOS 0.15 / 0.13 | holds bdly at vdd while pull_dn_b is low |
| xbsk | 1.4 / 3 | sink on vbn, 1.5 to 1.8 uA (tt, ss_hot, ff_hot), discharges bdly after the release |
| xbse | 0.5 / 0.13 | opens the sink in power-down, gate on en_buf |
| xbc | cap_cmim 7 x 7 | about 80 fF on bdly |
| xbip, xbin | 0.15 / 0.5 | inverter from bdly to bdly_b |
| xbnp1, xbnp2 | PMOS 0.15 / 0.5, 0.3 / 0.13 | NOR of pull_dn_d and bdly_b, pull-up |
| xbnn1, xbnn2 | 0.15 / 0.13 | NOR of pull_dn_d and bdly_b, pull-down |

In power-down and until the release, pull_dn_b is low, so bdly is held at
vdd, and pull_dn_d holds boost low. When pull_dn_d falls, after both halves
of the output switch have closed, the NOR raises boost. The sink discharges
bdly from the rise of pull_dn_b, and when bdly falls through about 0.45 V the
NOR drops boost. From then on bdly rests at vss, the sink has no drain
voltage and the inverter and NOR sit at rail levels, so no static current
flows. The sink and xm5c are biased from vbn, and xbc is a MIM capacitor like
C1, so the boost is longest at the capacitor's high corner, where the slew is
slowest. pull_dn_b gains one gate of 0.15 / 0.13 um.

The model bench's step deck was run alone in ngspice on the follower of
324ea56 with the bias and trim blocks (schematic), with boost and the
currents of xswb and the sink probed, and on the follower of b6d37a0 for comparison. The
table gives the boost's length from the fall of pull_dn to the fall of
boost, its current 5 to 30 ns after the release, the time from the release
to the 80 % point of the slew, the largest rise of vout above its final
level, and the time from the release until vout stays within 1.6 mV of the
level 4 LSB below the top code. The follower of b6d37a0 never rose above
its final level.

| corner | boost length | boost current | 80 % point | overshoot | settling, b6d37a0 | settling, 324ea56 |
|---|---|---|---|---|---|---|
| tt | 37.7 ns | 13.3 to 13.8 uA | 23.5 ns | 21.1 mV | 105.8 ns | 78.4 ns |
| ss_cold | 41.0 ns | 10.6 to 11.0 uA | 27.5 ns | 8.7 mV | 108.5 ns | 69.4 ns |
| ss_hot | 40.2 ns | 12.9 to 13.4 uA | 28.0 ns | 12.0 mV | 132.4 ns | 89.4 ns |
| fs_cold | 37.4 ns | 12.8 to 13.2 uA | 22.9 ns | 17.5 mV | 95.9 ns | 69.0 ns |
| ff_hot | 35.2 ns | 15.5 to 16.2 uA | 21.9 ns | 34.2 mV | 106.4 ns | 85.3 ns |
| ff_cold (a) | 34.6 ns | not run | 20.2 ns | 24.5 mV | 85.7 ns | 65.8 ns |

(a) ff, 1.26 V, -40 C, capacitors at their low corner. It is not a corner
of the specification.

The overshoot comes at the end of the boost. The tail current falls at
once in M2, but in M4 only after the mirror's gate has moved, so for a few
nanoseconds M4 charges the node with the difference. At the fast corners the
slew is over well before the boost ends, so the step is largest there. In
the step deck vout has settled 66 to 90 ns before the end of the five clock
periods after the release, when ready rises.

### 4.1 Attempts on the way

The failures met while the design was sized are listed below. The sink's
leakage and the three-unit design were found with the benches of section
4.3, and the others on the step deck run alone.

- Boost size. Before the first commit, with an ideal enable 45 ns long, two
  more tail units (16 uA) gave 22.41 V/us at ss_hot and three (20 uA) gave
  27.31 V/us. The margin of two units was too thin.
- End of the boost. With an ideal enable and two more tail units, a boost
  of 80 ns at ss_hot outlasted the slew and left vout 7 mV low at 16 uA, and
  its end then lifted vout to 24.0 mV above its final level. On the
  three-unit design before its first commit, a longer NMOS on bdly_b in the
  NOR (1 and 3 um) slowed the fall of boost and raised the overshoot at
  ff_hot from 25.1 to 26.6 and 29.5 mV. On the design of 324ea56 a second
  switch in series, gated by bdly itself, lowered it at ff_hot to 13.7 mV
  with a 0.5 um device, but cut the slew at ss_hot to 25.36 V/us and
  lengthened its settling to 98.3 ns, and with a 2 um device it left 29.1
  mV. Neither was kept.
- Sink leakage. Before the first commit, with the sink's source on vss, the
  follower drew 82.3 nA in power-down at ff_hot (pd_blocks), against 66.5
  nA without the boost, because the 1.3 / 3 um sink sat at VGS = 0 with vdd
  across it. xbse in its source brought this to 68.0 nA.
- Three tail units (aee07c0). The first commit took three units like xm5a
  (3 x 3.5 / 3 um) with a 1.3 / 3 um sink and the NOR on pull_dn. Its slew
  and model figures are given in the next table. In the wake bench the
  ready lead of a die trimmed to code 63 at ss_cold fell from 19.10 to
  13.18 ns, and the lowest vout after the release at trim code 0 from -7.40
  to -17.18 mV. The 31.5 um2 of gate area on vbn slowed the bias block's
  start at en_buf. The wake deck run alone with inner nodes probed (ss_cold,
  trim code 63) put mir 5 ns before the release at 0.781 V against 0.679 V,
  and the trim's pbias at 0.880 V against 0.845 V. Once the boost came in,
  mir fell by 93 mV within 5 ns and pulled the node down through the Cgd of
  M4. 324ea56 has one 5.5 / 1 um device (5.5 um2), which carries 11 to 16
  uA where the three units were sized for 12 uA, starts the boost from
  pull_dn_d, and has a 1.4 um sink for the shorter boost.
- Short sink. A 0.65 / 1.5 um sink (a quarter of the gate area on vbn) gave
  boosts of 40.0 ns at ff_hot to 70.4 ns at ss_cold, because the short
  device does not follow the tail unit over the corners. The sink kept the
  length of the tail unit.

### 4.2 Model bench

The model bench gave the figures below at the five corners. Before is the
CI run at 1f51f53 quoted in the ONDAC datasheet (sections 4 and 9), whose
follower is that of b6d37a0. Settling is the transistors' wake-up at code 63
from pd release.

| corner | slew, before | slew, aee07c0 | slew, 324ea56 | settling, before | settling, 324ea56 | model error, before | model error, aee07c0 | model error, 324ea56 |
|---|---|---|---|---|---|---|---|---|
| tt | 13.65 V/us | 32.10 V/us | 33.19 V/us | 163.3 ns | 140.3 ns | 3.02 % | 1.45 % | 1.30 % |
| ss_cold | 12.34 V/us | 30.51 V/us | 27.93 V/us | 165.9 ns | 137.3 ns | 2.14 % | 3.06 % | 2.06 % |
| ss_hot | 12.09 V/us | 27.28 V/us | 27.95 V/us | 189.9 ns | 155.7 ns | 3.34 % | 11.58 % | 9.55 % |
| fs_cold | 13.79 V/us | 33.34 V/us | 33.57 V/us | 153.3 ns | 131.3 ns | 2.41 % | 0.94 % | 1.41 % |
| ff_hot | 14.82 V/us | 33.56 V/us | 36.64 V/us | 164.0 ns | 145.8 ns | 4.41 % | 4.13 % | 2.03 % |

The gain error and offset did not change in any digit printed, the trim
step moved by at most 0.0003 mV (0.8986 to 0.8983 mV at ff_hot), and the
pole's time constant by at most 0.015 ns (9.70 to 16.51 ns). The model's
wake-up error rose at ss_hot, where the model settles in 170.6 ns against
the transistors' 155.7 ns. The model leaves the slew when the
error falls to SLEW x TAU and then settles with the pole of the 8 uA tail,
whereas the boosted follower is still slewing there. The model also has one
slew for the wake-up and for code changes while awake, which are not
boosted and slew as fast as before the boost.

### 4.3 Other rows

The table compares the other figures with the follower of b6d37a0, from the
same commands in this worktree unless the CI run at 1f51f53 is named.

| figure | bench, corner | before | 324ea56 |
|---|---|---|---|
| phase margin, worst code | stab, ss_cold | 80.23 deg | 80.24 deg |
| phase margin, worst code | stab, ss_hot | 83.48 deg | 83.49 deg |
| phase margin, worst code | stab, ff_hot | 83.15 deg | 83.16 deg |
| f_u | stab, ss_cold | 11.55 to 12.57 MHz | 11.54 to 12.57 MHz |
| A0 | stab, ss_hot | 27.05 to 28.59 dB | same |
| INL, nominal | inl, ss_hot | 0.1227 LSB (CI) | 0.1227 LSB |
| INL, nominal | inl, ff_hot | 0.0698 LSB (CI) | 0.0698 LSB |
| output noise | noise, tt | 272.6 uVrms | 272.2 uVrms |
| active supply current | power, tt | 30.45 uA (CI) | 30.45 uA |
| power-down supply current | power, ff_hot | 0.216 uA (CI) | 0.218 uA |
| follower and its trim in power-down | pd_blocks, ff_hot | 66.5 nA | 68.1 nA |
| worst of 30 samples in power-down | pdown, ff_hot | 0.2336 uA (CI) | 0.2382 uA |
| ready lead | top, ss_hot | 42.07 ns | 55.07 ns |
| ready lead | top, ss_cold | 46.73 ns | 66.26 ns |
| wake-up | top, ss_hot and ss_cold | 270.24, 269.72 ns | same |
| whole-circuit error | top, ss_hot and ss_cold | 6.90, 10.22 mV | same |
| held_at_wake figure | top, ss_hot and ss_cold | 4.97, 4.65 mV | 5.35, 5.05 mV |
| release_low figure | top, ss_hot and ss_cold | -3.26, -6.31 mV | -3.27, -7.65 mV |
| release_rise figure | top, ss_hot and ss_cold | 4.71, 5.30 ns | 4.74, 4.88 ns |
| ready lead, trim codes 0 and 63 | wake, ss_cold | 62.19, 19.10 ns | 88.83, 17.41 ns |
| ready lead, trim codes 0 and 63 | wake, ss_hot | 36.57, 38.19 ns | 70.90, 66.41 ns |
| lowest vout after the release, trim codes 0 and 63 | wake, ss_cold | -7.40, -4.24 mV | -9.27, -5.37 mV |
| top bench transient, time points, iterations | top, ss_hot | 223.9 s, 12,220, 41,400 | 225.6 s, 12,238, 41,664 |
| top bench transient, time points, iterations | top, ss_cold | 221.1 s, 12,353, 42,120 | 217.8 s, 12,362, 42,294 |

The top bench's run times are ngspice's rusage figures from runs of two
corners at a time on a shared machine. The boost adds 0.4 to 0.6 % to the
iterations.

Every bench figure in this section is from `signoff sim signoff/ondac.toml
BENCH --corner C --out build/signoff/NAME` on the schematic blocks with the
extracted string, with `-j 2` where two or more corners ran: the model bench
at the five corners on aee07c0 and 324ea56, stab at ss_cold, ss_hot and ff_hot, inl at ss_hot and
ff_hot with `--samples 0`, noise and power at tt, power, pd_blocks and
pdown (`--samples 30`) at ff_hot, wake at ss_cold and ss_hot with `--at
trim=0,63`, and top at ss_hot and ss_cold.

### 4.4 Shorter boost after the review

An independent review of the boost, on its own decks of the analog core
with timed enables, found that the tail's step at the end of the boost
kicks vsel by 34 to 50 mV through the input pair, so a boost that ends
near the final level throws vout past it and costs 40 to 60 ns to recover.
At code 32 the boost of 324ea56 made the wake-up settle later than without
it at three of four corners. A smaller capacitor on bdly ends the boost
while vout is still well short of its level. The step bench gave the
figures below for the capacitor drawn at 7, 6.3, 5.7, 5.3 and 5 um square
(`signoff sim signoff/ondac.toml step` at the five corners, schematic
follower and bias). Overshoot is the largest rise of vout above its level
4 LSB below the top code, and settling the time from the release until vout
stays within 1.6 mV of that level.

| capacitor | slew, worst | overshoot, worst | settling, tt / ss_cold / ss_hot / fs_cold / ff_hot |
|---|---|---|---|
| 7 um, 75 fF (324ea56) | 27.93 V/us, ss_cold | 34.2 mV, ff_hot | 78.2 / 69.2 / 89.2 / 68.8 / 85.1 ns |
| 6.3 um | 27.91 V/us, ss_cold | 18.6 mV, ff_hot | 64.3 / 59.6 / 64.7 / 56.4 / 75.2 ns |
| 5.7 um, 50 fF | 27.89 V/us, ss_cold | 1.9 mV, ff_hot | 61.5 / 73.9 / 91.4 / 55.8 / 52.2 ns |
| 5.3 um | 28.38 V/us, ss_cold | 1.5 mV, ff_hot | 70.4 / 77.8 / 97.4 / 62.8 / 63.6 ns |
| 5 um | 25.78 V/us, ss_cold | 1.1 mV, all | 74.2 / 80.9 / 101.0 / 65.9 / 71.1 ns |

With 5.7 um the boost runs from 1.1 to 1.7 ns after the release until
24.4 ns (ff_hot) to 28.3 ns (ss_cold), from the same deck with the boost
node saved. About 1.1 mV of the overshoot at every capacitor is the
approach of the small-signal response to its level.

The top and wake benches ran at all five corners with 5.7 um, and ready
led settling by 64.3 ns (ss_hot) to 88.0 ns (ff_hot), against 55.1 to
79.3 ns with 7 um and 42.1 ns at ss_hot before the boost. The wake bench
gave a lead of 17.46 ns for a die trimmed to code 63 at ss_cold
(`signoff sim signoff/ondac.toml top wake` at the five corners, schematic
blocks with the extracted string). In the CI run at b537a97 the model
bench then missed the locked model_wakeup row: the transistors settled in
105.0 to 146.1 ns after the pd release, against 137.3 to 155.7 ns with 7
um, but the model, with the boosted slew and the pole of the 8 uA tail,
took 129.5 to 170.6 ns, an error of 7.6 to 35.4 % (35.4 % at tt). With
6.3 um the error was 6.1 to 29.2 % (`signoff sim signoff/ondac.toml model`
at the five corners). The model has one slew and one pole. Once the boost
ends before the slew does, the wake-up has two slews and a faster approach
at the boosted gm, which that form cannot follow. The design keeps 7 um,
and the shorter boost waits for a model with the boost's length and its
own slew and pole.

## 5 Result

Without the boost, no attempt met the row. The best was attempt 3, at 15.22
V/us at ss_hot, because the feedback pole at 5 f_u bounds the slew at the
slow corners to about 15 V/us at any tail current that the bottom margin of
M5 allows. Reaching 20 V/us that way needs the feedback pole at 3.1 to 3.8
f_u at ff_cold, or a pair with less Cgs1 or lower gm/ID, which costs A0 (see
follower-gain.md).

The slew boost of 324ea56 meets the row at every corner, at 27.93 V/us at
ss_cold and 27.95 V/us at ss_hot, and every other row holds. It shortens
the wake-up's settling by 18 to 34 ns in the model bench. It costs 1.5 nA
of power-down current in the follower at ff_hot, 1.7 ns of the ready lead of
a die trimmed to code 63 at ss_cold, an overshoot before ready rises (up to
34 mV at ff_hot in the step deck, 45.7 mV in the whole macro's wake bench at
ff_hot at 124fc0a), and it raises the model's wake-up error at ss_hot from
3.34 to 9.55 %.
