# Offset trim of the follower

The trim draws unit currents of about 32 nA from the follower's mirror node
`mir` (trim5 high, vout up) or feeds them into it (trim5 low, vout down).
Each unit shifts the pair's balance by u / gm1. No logic decodes the pins:
the up units are NMOS sinks reached through NMOS switches on trim5 and on
their own bit, and the down units are PMOS sources reached through PMOS
switches that conduct when those pins are low, with one more down unit on
trim5 alone for the offset-binary count. At code 32 no unit conducts.

The runs below are ngspice decks of the follower and bias block with the
trim (schematic), at an input of 0.8 V, the code-32 level, made beside the
design in a scratch folder and not committed. The figures of the committed
design are the trim benches' (datasheet, offset trim section).

## 1 Up and down steps differed by 1.5 times

The first cut mirrored the reference into NMOS unit fingers of 1 / 2 um
with the diode at about 0.2 V of drain voltage and the units at mir, about
0.8 V. In weak inversion that difference alone raised the up units' current
by 53 % at tt (52 against 34 nA a unit), so the up steps were 0.36 LSB
against 0.23 LSB down at tt and 0.57 LSB up at ff_hot, over the 0.4 LSB
goal. Longer units (4 and 6 um) still left 1.25 to 1.5 times.

Fix: a cascode on each up unit, biased from a diode stacked on the
reference diode, holds the units' drains at the diode's level. Both halves
then step within 10 % of each other at every corner. One cascode shared by
all up units moved its source with the current it carried, and the up
steps spread from 0.24 to 0.34 LSB at ff_hot; one a bit, at the same
current density, keeps them within 0.28 to 0.30 LSB.

## 2 Leakage of open lv switches at ff_hot

With the switches between the units and the rails, every open switch sat at
zero gate drive beside a conducting unit. At ff_hot the lv switches passed
26 nA into mir at code 32 (0.9 mV at the pair) and the step at the sign
change reached 0.67 LSB. Longer lv switches (1 um) leaked more, as the kit's
lv devices do beyond 0.18 um.

Fix: thick-oxide switches (sg13_hv, 0.45 um). They leak under 1 nA there,
and the offset at code 32 stays within 0.01 mV of the follower without the
trim at every corner.

## 3 Charge from floating switch nodes at every wake-up

Switched at the rails, the nodes between the units and their switches float
at code 32 and start from the rails at en_buf. At every wake-up they fed
their charge into mir through the weak units and held vout about 1 mV off
for 150 ns (settling to 0.5 mV at 267 ns against 118 ns without the trim,
tt, vin at the top code).

Fix: the switches sit between the units and mir. An open switch then has
zero or reverse gate drive and its floating node is held by its unit, away
from mir. The wake-up settles as without the trim.

## 4 Slow start of a trimmed die

The reference's gates start from the rails when en_buf rises and move on
its 0.5 uA. With unit fingers of 2 um2 a die trimmed to code 63 settled to
1.6 mV 400 to 460 ns after the pull-down's release (tt and ss_cold), after
ready. Unit fingers of 0.5 um2 (PMOS) and 1 um2 (NMOS) brought that to 150
to 190 ns. In the whole macro (wake bench with all trim pins high) ready
still rose 4.4 ns before vout had settled at ss_cold, 15.8 ns after at
ss_hot and 38.2 ns after at tt; a die at code 0 settled 45 to 70 ns before
ready.

Fix: from en_buf until the pull-down lets go, one clock period, two
thick-oxide switches tie pbias to mir, which sits near its level, and
nbias follows within the period. A die at code 63 then settles to 1.6 mV
107 to 141 ns after the release (tt, ss_cold, ss_hot) against 105 to 131 ns
at code 32. Tying nbias to vbn as well loaded the tail's gate and slowed the
untrimmed wake-up by 6 to 9 ns, so it was left out.

## 5 Power-down leakage of the reference

The reference NMOS and the PMOS mirror into the NMOS diode sat across the
supply at zero gate drive in power-down and drew 9 nA at ff_hot, and the
cascode 0.4 nA. Thick-oxide switches on en_buf in their paths stop both.
The trim then adds about 0.3 nA to the macro's power-down current at ff_hot
(power bench, 0.2159 against 0.2156 uA).

## 6 The inl sweep at a fifth of its speed

With the trim in place the inl bench's first CI run took 131 s at tt and
up to 10 minutes a sample at ss_cold, against about 25 s before, because 32
of the 64 code changes fell back to gmin stepping (7 without the trim). The
same deck run again in ngspice with parts of the trim taken out (tt,
nominal devices) still needed gmin stepping at 24 to 32 changes with only
the up side or only the down side, and at 12 with the switches alone.
Resistors of 1 GOhm on the floating nodes of either side, or of the
reference, did not help. The deck now goes to gmin stepping at once
(noopiter) in finer steps (gminfactor 2) with rshunt of 1e13 Ohm. That
sweep took 25 s at tt with the trim and 9.5 s without it, and moved no
level by more than 0.4 uV against the default options.

The cause was narrowed further on one ss_cold mismatch sample (sample 6,
seed 6), with the inl deck run alone in ngspice. With the options above it
took 44 s and 44 of its 64 points fell back to gmin stepping.

| deck change | points on gmin stepping |
|---|---|
| none | 44 |
| trim taken out | 10 |
| MOS models without mismatch | 9 |
| trim reference alone, no units, switches or start switches | 13 |
| reference and the start switches alone | 36 |
| the same, without the open start switch between spm and mir | 8 |
| the trim's switches on mir as lv devices | 51 (half-code steps) |
| no junction areas on the trim's devices | 57 (half-code steps) |
| reltol 1e-4 and vntol 1e-6 | 58 (half-code steps) |
| itl2 of 200 | 56 (half-code steps) |

One open device between mir and a node of the trim's reference is enough,
whatever its model, junctions or the tolerances, and only with mismatch.
The code changes that fail are spread evenly over the 64 codes, and more
Newton iterations do not help, so the iterates do not converge rather than
converge slowly. A sweep in half-code steps, in which the changing pin's
source ramps through mid-rail, ran the nominal tt deck in 6 s with no
fallback, but on the same sample it needed 56 fallbacks and 86 s, and on
the four other corners' 124 mismatch runs it took 58 CPU minutes, so it was
not kept. A transient that settles each code for 250 ns took 97 s at tt. A
gmin factor of 1.5 in place of 2 took 19 CPU minutes for the 31 ss_cold
runs of `signoff sim signoff/ondac.toml inl --corner ss_cold -j 5`,
against 23, with every figure the same to five digits, and is kept. The
cause in the solver's iterates was not found.
KLU in place of Sparse, on the same sample with those options, took 35 s
against 40 s for the same iterations (16,998 against 16,675), and 52
against 61 s on the nominal ss_cold deck, with every level within 1 nV,
so the inl deck now sets it too.

In the final CI run, at 02d7f50 (fresh clone, 23 min 28 s in all), the 155
inl runs took 4,025 s together, 26 s a run on a full machine, against
4,676 s at 4705a2c, and the 150 trim runs 1,475 s against 1,439 s, the
latter with the slew boost's one-shot added to the follower.
