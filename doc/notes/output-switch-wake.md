# Output switch at wake-up

The follower's amplifier node is clamped to vss from en_buf until the
pull-down lets go, so that it is not dumped into vout when the output switch
closes (amplifier-node-spike.md). The switch closes with the pull-down's
release, and the follower then drives vout from ground to the code's level.

## 1 Failure

With a PMOS output switch, vout dipped to -49 to -61 mV at the release and
was driven by nothing until the node, rising from vss on the current of M4,
passed |VTp|. The node then dumped its charge into the load, and vout rose
by about 0.6 V in 14 ns. vout passed 50 mV only 23 to 41 ns after the
release (wake bench, section 4). The dip is the charge that the falling
pull_dn couples into the 50 fF load.

## 2 First fix

An NMOS half (W 0.15 um, L 0.18 um) was placed beside the PMOS, its gate on
the complement of pull_dn from a local inverter. vout then passed 50 mV
within 3.8 to 4.6 ns of the release, but its lowest value stayed at -47 to
-58 mV (wake bench, five corners).

The sequencer's inverter drops pull_dn in about 0.2 ns, and the charge
reaches vout within that edge, before the local inverter has raised the NMOS
half's gate. Sharing the charge with the node afterwards does not lift the
lowest point. A deck of the follower and bias block alone at tt, with pull_dn
from a kit inverter and vin at the top code, gave -57 mV for this version.
With a pull-down of 0.15 to 0.3 um by 0.13 um in place of 1 by 0.5 um it gave
-27 to -29 mV. About half of the dip was therefore the pull-down's channel
and overlap charge, and the rest the overlap of the 4 um PMOS half, whose
gate is pull_dn as well. That deck is not kept in the repository.

## 3 Fix

The switch now closes in two steps, NMOS half first, and the pull-down
carries less charge. The devices that changed are listed below.

| device | size (um) | reason |
|---|---|---|
| xswn, NMOS half | 0.3 / 0.18 | drives vout from ground at the release, with half the resistance of 0.15 um, for 2.7 nA at ff_hot |
| xinsp, xinsn, first inverter | 0.15 / 0.5, 0.15 / 0.18 | makes pull_dn_b for the NMOS half, 0.24 nA at ff_hot |
| xidp, xidn1 to xidn3, second inverter | 0.15 / 0.13 | the PMOS half's gate falls after the NMOS half has closed, and slowly, through three NMOS in series that leak 0.2 nA at ff_hot |
| xpd, pull-down in ondac_bias | 0.3 / 0.13, was 1 / 0.5 | W / L near 2 as before with a thirteenth of the gate area |

Note that the kit's lv NMOS leaks more at longer lengths at ff_hot. In a
single-device operating point across 1.26 V at VGS = 0, W 0.15 um leaked
1.4 nA at L 0.13 um, 2.7 nA at 0.18 um and 10.7 nA at 0.5 um. The NMOS half
is therefore at 0.18 um, and the slow pull-down of the PMOS gate is a stack
of short devices rather than one long one. Once released, the old pull-down
leaked 21 nA at ff_hot from vout at 0.9 V, and the new one leaks 0.85 nA.
The model bench's offset at ff_hot moved from 10.62 mV (CI run at 3fe0ca6)
to 11.10 mV, which fits the smaller current drawn from vout.

## 4 Results

Every figure below is from `signoff sim signoff/ondac.toml BENCH --corner C`
on the schematic blocks with the extracted string. "Before" is the design of
commit 14ac6aa measured with the new figures, "TG only" is the version of
section 2, and "fix" is commit 27f1bbd. The wake bench gave the figures
below.

| corner | release_low_mv before / TG only / fix | release_rise_ns before / TG only / fix | held_mv before / fix | wakeup_ns before / fix | ready_lead_ns before / fix |
|---|---|---|---|---|---|
| tt | -54.9 / -52.8 / -5.9 | 32.1 / 4.09 / 3.75 | 9.5 / 3.7 | 231.8 / 231.8 | 68.7 / 69.1 |
| ss_cold | -49.0 / -47.1 / -4.1 | 41.2 / 4.55 / 4.24 | 7.8 / 4.1 | 231.9 / 231.9 | 66.5 / 66.9 |
| ss_hot | -50.2 / -48.2 / -2.9 | 34.1 / 4.33 / 3.95 | 14.8 / 3.3 | 232.0 / 232.0 | 42.6 / 42.9 |
| fs_cold | -52.0 / -49.9 / -6.0 | 35.4 / 4.06 / 3.75 | 9.9 / 3.7 | 231.9 / 231.9 | 78.5 / 78.9 |
| ff_hot | -60.7 / -57.6 / -7.2 | 23.4 / 3.75 / 3.35 | 12.6 / 4.4 | 231.7 / 231.7 | 68.2 / 68.6 |

The top bench, with four wake-ups, gave the figures below with the fix.

| corner | release_low_mv | release_rise_ns | held_mv | wakeup_ns | ready_lead_ns | err_mv |
|---|---|---|---|---|---|---|
| ss_hot | -3.0 | 4.12 | 3.37 | 232.0 | 42.9 | 6.90 |
| ff_hot | -7.5 | 3.44 | 4.54 | 231.7 | 68.6 | 10.96 |

The loop and the power-down current are compared below.

| bench, corner | figure | before | fix |
|---|---|---|---|
| stab, ss_cold | pm_deg, worst of codes 0, 32 and 63 | 80.25 | 80.26 |
| stab, tt | pm_deg | 82.33 | 82.33 |
| pd_blocks, ff_hot | ota_na | 63.0 | 66.2 |
| pd_blocks, ff_hot | tree, follower, bias, string and references (nA) | 159.5 | 162.6 |
| power, ff_hot | idd_pd_ua | | 0.980 |

The tree drivers, follower, bias, string and references stay within their
power-down budget of 170 nA at ff_hot. The TG-only version drew 65.7 nA in
the follower.

## 5 Model

vout now rises from the release instead of waiting and jumping. The model
bench's step deck at tt gave the values of vout below, in volts, at times
after the release.

| version | 10 ns | 25 ns | 40 ns | 50 ns | 60 ns | 80 ns |
|---|---|---|---|---|---|---|
| before | -0.055 | -0.046 | 0.501 | 0.685 | 0.783 | 0.863 |
| fix | 0.140 | 0.351 | 0.559 | 0.690 | 0.786 | 0.864 |

From 50 ns on the two agree within 5 mV, and the wake bench's settling
times moved by less than 0.5 ns. The fit at tt moved from a 25.2 ns hold and
31.8 V/us (wakeup_err_pct 1.93) to no hold and 13.7 V/us. The model bench
gave the figures below with the fix.

| corner | slew_v_per_us | tau_ns | delay_ns | gain_err_pct | offset_mv | wakeup_err_pct |
|---|---|---|---|---|---|---|
| tt | 13.65 | 11.99 | -0.74 | -4.79 | 4.71 | 3.40 |
| ss_cold | 12.34 | 10.90 | 0.25 | -4.78 | -0.59 | 2.36 |
| ss_hot | 12.09 | 16.52 | -1.57 | -5.30 | 3.81 | 3.81 |
| fs_cold | 13.79 | 9.71 | -0.35 | -5.06 | 0.31 | 2.70 |
| ff_hot | 14.83 | 13.43 | -1.73 | -5.29 | 11.10 | 4.98 |

The model's defaults are the tt figures, with the negative hold taken as
none. The sequencer bench's slow-corner model was rounded outward from the
worst corner of each figure (0.012 V/ns, 17 ns, 1 ns, -5.4 %, +12 mV), and
`bash benches/seq/run.sh` counted no failure.

The own row `buffer_slew` (at least 20 V/us) now misses at every corner.
Its 20 % point used to fall inside the node's charge dump, so the figure
measured the jump as much as the follower. The slew into the node and the
load together is 12 to 15 V/us, and its limit needs to be set again from it.
