# Follower slew

After the pull-down lets go, the output switch joins the amplifier node and
vout, and the follower drives both from ground to the code's level. M2 is off
for most of that rise, so M1 carries the whole tail, M3 and M4 mirror it, and
M4 charges the node and the load. The own row `buffer_slew` asks for at least
20 V/us from 20 to 80 % of the wake-up to 4 LSB below the top code (model
bench). With the transmission-gate switch of 27f1bbd the design gives 12.1 to
14.8 V/us, and the row misses at every corner.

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

## 4 Result

No attempt meets the row. The best is attempt 3, at 15.22 V/us at ss_hot
and 15.90 V/us at ss_cold, the most tail current that keeps the bottom
margin of M5, with the least capacitor that the pole limits allow. Every
other row held in all three attempts. The design is left as it was at
0aea553.

With the pair unchanged, the feedback pole at 5 f_u bounds the slew at the
slow corners to about 15 V/us at any tail current that the bottom margin
allows. Reaching 20 V/us needs the feedback pole at 3.1 to 3.8 f_u at
ff_cold, or a pair with less Cgs1 or lower gm/ID, which costs A0 (see
follower-gain.md).
