# Follower gain error

The first follower (pair 7 / 1.5 um, mirror 52 / 0.5 um, 450 fF, 8 uA tail)
had an A0 of 24.3 to 28.2 dB in the sizing script. In the inl bench
(schematic blocks, extracted string, no mismatch) the gain error was -5.25 to
-6.47 % and the error at code 0 +1.5 to +17.0 mV, the largest at ff_hot.

## 1 Cause

In the follower the drain of M2 is its own gate, so VDS2 = VGS2, 0.25 to
0.41 V in that sizing. At 1.5 um the lv NMOS has a gm/gds of only 26 to 30 dB there,
and the pair, not the mirror, set A0: at the top code and ss_hot the script
gave gds2 = 3.1 uS against gds4 = 0.7 uS. The published sizing reached
34.8 dB because it looked the pair up at VDS = 0.75 V and VSB = 0, where the
same tables give 35.6 dB at 5 um and tt. At VDS = 0.4 V and VSB = 0.4 V
they give 31.9 dB.

The inl bench's gain error also holds the string's share, the drop across
the two 1 kOhm reference resistors and S_top, which the follower cannot
remove.

## 2 Attempts

Each attempt below is a sizing-script run on the lookup tables (every
corner and crossing), then the follower bench (follower and bias block,
schematic) at the five locked corners. Settling is the follower bench's, from
the pull-down's release to 1.6 mV at the top code.

| attempt | A0 in the script | A0 in the follower bench | settling |
|---|---|---|---|
| first: pair 7 / 1.5, mirror 52 / 0.5, 450 fF | 24.3 to 28.2 dB | 24.6 to 28.2 dB | 81 to 90 ns |
| pair 3 / 4, mirror 78 / 0.5, 310 fF | 26.3 to 29.5 dB | 26.7 to 29.6 dB | 86 to 92 ns |
| pair 3.5 / 4, mirror 104 / 0.5, 410 fF | 26.6 to 29.8 dB | 27.0 to 29.9 dB | 105 to 113 ns |
| pair 3.5 / 5, mirror 104 / 0.5, 450 fF | 26.8 to 30.1 dB | 27.2 to 30.1 dB | 119 to 129 ns |

A search of 3,144 sizings in the script (pair L 1.5 to 8 um, mirror L
0.5 to 1.5 um, mirror W 52 to 156 um, tail of two to four units, with
C_comp raised to meet the pole limits) found no sizing above 29.4 dB at
every corner, and that one (pair 7 / 8 um, mirror 156 / 1.5 um) needs 2.8 pF
and a wake-up estimate of 910 ns. Even a pair of 8 um has a gm/gds of only 30 to 35 dB at VDS = VGS at
ss_hot, ff_hot and fs_cold, before the mirror takes its share. A tail of
three or four units gave less A0, since VDsat5 and VGS1 rise and use the
bottom margin of M5 that a longer pair needs. A longer mirror must widen
with its length to hold VDsat4 at 105 C, so its pole falls with the square
of L: a mirror of 1 um needed 0.74 to 3 pF of C_comp.

## 3 Fix

The pair went to 3.5 / 4 um and the mirror to 104 / 0.5 um, with 410 fF on
the amplifier node and the tail left at 8 uA. The narrow, longer pair runs
at gm/ID of 8 to 13, which lifts VGS2 and so VDS2, and its own gm/gds rises
to 30 to 33 dB. The wider mirror lowers VDsat4 and gds4 at the top code.
Beyond 4 um each further 0.2 dB costs about 15 ns of settling. The aim of
34.8 dB at every corner is not reached, for the reason in section 1.

## 4 Results

The A0, gain error and offset of the follower alone come from the sizing
script. The gain error and the error at code 0 of the whole static path
come from the inl bench (schematic blocks, extracted string, no mismatch),
and A0 through the string from the stab bench at 1 kHz.

| corner | A0, script | A0, stab bench | gain error, script | gain error, inl bench | offset, script | code 0 error, inl bench |
|---|---|---|---|---|---|---|
| tt | 28.5 to 29.3 dB | 28.5 to 29.4 dB | -3.48 % | -4.80 % (-5.58 %) | +3.19 mV | +4.57 mV (+8.09 mV) |
| ss_cold | 28.5 to 29.8 dB | 28.4 to 29.9 dB | -3.68 % | -4.79 % (-5.25 %) | -2.48 mV | -0.77 mV (+1.49 mV) |
| ss_hot | 27.0 to 28.5 dB | 27.0 to 28.6 dB | -3.93 % | -5.33 % (-6.47 %) | +2.11 mV | +3.55 mV (+7.36 mV) |
| fs_cold | 28.3 to 29.5 dB | 28.2 to 29.6 dB | -3.73 % | -5.08 % (-5.50 %) | -1.76 mV | +0.12 mV (+2.52 mV) |
| ff_hot | 27.8 to 28.3 dB | 27.7 to 28.3 dB | -3.68 % | -5.31 % (-6.25 %) | +10.84 mV | +10.48 mV (+17.04 mV) |

The first sizing's inl figures are in parentheses. At tt the string's share
of the inl bench's gain error is -1.40 % (string and tree bench, extracted
string). At the crossings of `benches/crossings.toml` the script gives 26.6 to
29.8 dB, the stab bench 26.5 to 29.9 dB, and the inl bench -4.54 to -5.90 %
and -0.25 to +9.75 mV at code 0 (first sizing: down to -6.9 % and up to
+16.3 mV).

The other rows, worst over the corners run, are listed below.

| row | bench | limit | first sizing | this sizing | corners run |
|---|---|---|---|---|---|
| phase margin | stab | at least 60 deg | 79.7 deg (fs_cold) | 80.3 deg (ss_cold) | five locked |
| wake-up | top | at most 300 ns | 231.9 ns (ss_hot) | 232.0 ns (ss_hot) | five locked |
| ready lead | top | at least 0 ns | 78.5 ns (ss_hot) | 42.6 ns (ss_hot) | five locked |
| whole-circuit error | top | at most 30 mV | 17.0 mV (ff_hot) | 10.5 mV (ff_hot) | five locked |
| vout held at wake-up | top | at most 50 mV | 33.0 mV (ff_hot) | 31.7 mV (ff_hot) | five locked |
| INL | inl | at most 1 LSB | 0.128 LSB (ss_hot) | 0.123 LSB (ss_hot) | five locked |
| smallest step | inl | at least 0 LSB | 0.927 LSB (ss_hot) | 0.937 LSB (ss_hot) | five locked |
| DNL, 30 samples | inl | at most 0.5 LSB | 0.197 LSB (ss_cold) | 0.198 LSB (ss_cold) | ss_cold, ff_hot |
| mid-code error, 3 sigma of 30 samples | inl | within 30 mV | 16.5 mV (ff_hot) | 10.4 mV (ff_hot) | ss_cold, ff_hot |
| power-down current | power | at most 1 uA | 0.979 uA (ff_hot) | 0.979 uA (ff_hot) | ff_hot, tt |
| active current | power | at most 50 uA | 29.7 uA (tt) | 29.4 uA (tt) | tt, ff_hot |
| output noise | noise | at most 600 uVrms | 235.3 uVrms (tt) | 272.7 uVrms (tt) | tt |
| vout move while ready is high | code | at most 1.6 mV | 0.001 mV (tt) | 0.008 mV (tt) | tt |
| ready lead after a code change | code | at least 0 ns | 10.5 ns (tt) | 10.5 ns (tt) | tt |
| model wake-up error | model | at most 15 % | 2.4 % (ss_hot) | 2.9 % (ss_hot) | five locked |

The first sizing's figures are those of the CI run at commit 21e80ea given
in the README, except the model's, which is a `signoff sim` run of the model
bench at ss_hot on the first sizing. The figures of this sizing come from
`signoff sim` of each bench at the corners listed, on the schematic blocks
with the extracted string. The DNL and mid-code rows ran with 30 mismatch samples, the INL and
step rows without. The code bench's lead of 10.5 ns is the window after a
10 ns code pulse that never reaches vout, so the follower does not set it.
The top bench's ready lead fell by 36 ns at ss_hot, because f_u fell from
14.5 to 8.0 MHz there (follower bench), and the wake-up stays set by the
sequencer's ready.

The sequencer bench's slow-corner model had been rounded outward from the
first sizing (slew 0.05 V/ns, pole 12.5 ns), which the new follower no
longer bounds: the model bench in the CI run at e653075 gave 25.2 V/us at
ff_hot and 16.5 ns at ss_hot. Its parameters were rounded outward again from
that run (0.025 V/ns, 17 ns, 40 ns delay), and the bench still counted no
failure in `signoff sim signoff/ondac.toml seq`.
