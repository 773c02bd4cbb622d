======================
Follower sizing
======================

1 Design
========

The follower is a 5T OTA with an NMOS input pair (M1, M2), a PMOS mirror load
(M3, M4) and an NMOS tail (M5) that mirrors the diode M6 of the bias block.
It is sized by gm/ID from lookup tables of sg13_lv_nmos and sg13_lv_pmos that
``sizing/lut.py`` sweeps in ngspice at every corner and crossing.
``sizing/size.py`` solves the operating point of the fixed sizes at each
corner from those tables and prints the headroom window, A0, gain error,
systematic offset, linearity, pole ratios and wake-up estimate.

The figures in this record come from ``sizing/size.py`` on the lookup tables
of the kit's devices, unless a bench is named, and no layout is involved.
Bench figures come from ``signoff sim signoff/ondac.toml`` (locked corners)
or ``signoff sim benches/crossings.toml`` (crossings) on the schematic
blocks with the extracted string. The sizes are listed in the table below,
with gm/ID over all corners (M1 to M4 at the top code, M5 at the bottom).

=========  =====================  ========  ==================================
device     W / L (um)             gm/ID     reason
=========  =====================  ========  ==================================
M1, M2     3.5 / 4                8 to 13   A0 at VDS2 = VGS2, top margin
M3, M4     104 / 0.5, 4 fingers   23 to 38  VSG3 low, VDsat4 at 105 C, gds4
M5         3.5 / 3, 2 units       9 to 15   bottom margin at ss_cold
M6         3.5 / 3, 5 units       n/a       tail of 2/5 of ibias (8 uA)
C_comp     cap_cmim 16.5 x 16.5   n/a       410 fF, f_u against source pole
switches   PMOS 4 / 0.18 out,     n/a       open the power-down leakage paths
           NMOS 4 / 0.13 tail
=========  =====================  ========  ==================================

2 Changes from the published sizing
===================================

The reference is Sizing for Basic 5T-OTA (H. Pretl), which assumed a supply
of 1.45 V or more. Its figures and the values used here are compared below.
The lengths and the tail current were chosen twice: first for the headroom
window, the poles and the wake-up, then again for the gain error.

=====================  ==================  =====================  ==================================================
item                   published           this design            reason
=====================  ==================  =====================  ==================================================
tail current           4 uA                8 uA (5:2 from ibias)  slew of the wake-up, no A0 from 12 or 16 uA
pair gm/ID, L          10, 5 um            8 to 13, 4 um          A0 against settling, bottom margin of M5
mirror gm/ID, L        5, 5 um             23 to 38, 0.5 um       VSG3 of 0.73 V left M1 no VDS at 1.14 V
tail gm/ID, L          5, 5 um             9 to 15, 3 um          VDS5 is only 0.2 V at vin = 0.7 V and ss_cold
output capacitance     50 fF load          50 fF + 410 fF MIM     feedback pole above 5 f_u, doublet above 3.7 f_u
f_u                    28.6 MHz            10 to 20 MHz           source pole and mirror doublet
A0                     34.8 dB             26.6 to 29.8 dB        pair at VDS = VGS, see section 4
=====================  ==================  =====================  ==================================================

The published sizing has no operating point with VDS1 above VDsat1 at any
corner here, and its mirror pole sits below 3 f_u.

The first choice (pair 7 / 1.5 um, mirror 52 / 0.5 um, 450 fF) took the
shortest pair that held the top margin of M1, to keep Cgs1 small. It gave an
A0 of only 24.3 to 28.2 dB, and a gain error of -4.0 to -5.7 % from the
follower alone. The pair was then lengthened to 4 um and narrowed to 3.5 um,
which lifts VGS1 and so VDS2, and the mirror was widened to 104 um, which
lowers VDsat4 and gds4 at the top code. The published A0 of 34.8 dB was not
reached, for the reason given in section 4.

3 Limits held by the sizing
===========================

Each corner and crossing must meet the limits below, with the 3 sigma offset
taken off every headroom margin.

=======================================  ==========
figure                                   limit
=======================================  ==========
VSD4 - VDsat4 at vin = 0.897 V           0.10 V
VDS1 - VDsat1 at vin = 0.897 V           0.05 V
VDS5 - VDsat5 at vin = 0.7 V             0.05 V
endpoint-fit INL of the follower error   0.4 LSB
mid-code error with 3 sigma offset       30 mV
feedback pole over f_u                   5
mirror pole over f_u                     3
=======================================  ==========

The follower error is e(v) = (Vbal - v) / A0(v) with Vbal = vdd - VSG3. The
sign is chosen so that e is vout - vin, because below Vbal the output devices
M2 and M4 see more drain voltage than M1 and M3, so vout sits high. The
feedback pole uses 30 kOhm of source impedance at every corner with no
capacitance on vsel. The string's mid-code resistance (53 to 75 kOhm) is
shunted by its own capacitance above 10 to 20 MHz, and the string and tree
bench gives 18 to 21 kOhm at 50 MHz at code 32 (schematic, tt). The pole
limits need 330 fF of C_comp, and 410 fF is drawn to keep the mirror doublet
above 3.7 f_u. The power-down switches are not in the script: the output
switch carries no DC current, and the tail switch takes about 4 mV of the
bottom margin of M5.

4 Open-loop gain and gain error
===============================

In the follower the drain of M2 is the output and its gate, so VDS2 equals
VGS2, 0.37 to 0.46 V here. The lv NMOS has a gm/gds of 30 to 33 dB there at
4 um, and 30 to 35 dB even at 8 um over VGS of 0.25 to 0.6 V at ss_hot,
ff_hot and fs_cold. At 105 C no pair length reaches 34.8 dB before the mirror
takes its share. The published figure looked the pair up at VDS = 0.75 V and
VSB = 0, where the same tables give 35.6 dB at 5 um and tt, and the same
lookup at VDS = 0.4 V and VSB = 0.4 V gives 31.9 dB.

Longer devices cost wake-up time through C_comp. Cgs1 grows with W x L and
lowers the feedback pole, and a longer mirror must widen with its length to
hold VDsat4, so its pole falls with the square of L. Both force more C_comp
and a lower f_u. In a search of 3,144 sizings in the script, with the
headroom margins of section 3 held and C_comp raised until the feedback pole
stood at 5 f_u and the doublet at 3.5 f_u, the lowest A0 over the corners
rose with the wake-up estimate (mirror, slew and small-signal settling, worst
corner) as below.

==============================================  =========  ============
sizing                                          lowest A0  wake-up est.
==============================================  =========  ============
pair 7 / 1.5, mirror 52 / 0.5, 450 fF (first)   24.3 dB    112 ns
pair 3 / 4, mirror 78 / 0.5, 310 fF             26.3 dB    129 ns
pair 3.5 / 4, mirror 104 / 0.5, 410 fF (this)   26.6 dB    158 ns
pair 3.5 / 5, mirror 104 / 0.5, 450 fF          26.8 dB    179 ns
pair 4 / 6, mirror 156 / 0.5, 630 fF            27.4 dB    249 ns
pair 6 / 8, mirror 104 / 1, 1440 fF             28.7 dB    489 ns
==============================================  =========  ============

The design takes the knee of that curve. The wake-up time is set by the
sequencer's ready, and the settling must stay ahead of it. In the top bench
at ss_hot (schematic blocks, extracted string) the ready lead fell from
78.5 ns to 42.6 ns, and the wake-up stayed at 232 ns.

The script's A0 over the codes, the gain error (slope of the follower error
between the end codes) and the systematic offset (the endpoint line of that
error at 0.8 V) are listed below for every corner and crossing. These are
the follower's share alone.

==========  ============  ==========  ===========
corner      A0 (dB)       gain (%)    offset (mV)
==========  ============  ==========  ===========
tt          28.5 to 29.3  -3.48       +3.19
ss_cold     28.5 to 29.8  -3.68       -2.48
ss_hot      27.0 to 28.5  -3.93       +2.11
fs_cold     28.3 to 29.5  -3.73       -1.76
ff_hot      27.8 to 28.3  -3.68       +10.84
ff_cold     29.1 to 29.8  -3.21       +4.90
fs_hot      26.7 to 28.1  -4.01       +3.18
ff_hot_lv   26.6 to 28.0  -3.80       +6.38
ss_cold_rb  28.5 to 29.8  -3.68       -2.48
ss_hot_rb   27.0 to 28.5  -3.93       +2.11
ff_hot_rw   27.8 to 28.3  -3.68       +10.84
==========  ============  ==========  ===========

The first sizing gave -4.0 to -5.7 % and up to +13.70 mV (ff_hot) in the
same script.

The figures on the transistors at the locked corners are listed below. A0
is the stab bench's loop gain at 1 kHz over codes 0, 32 and 63. The gain
error, the error at code 0 and the mid-code error are the inl bench's
endpoint fit without mismatch, which also holds the string's share. Both
benches ran with ``signoff sim`` on the schematic blocks and the extracted
string. The first sizing's figures from the same inl runs are given in
parentheses.

=======  ============  ===============  ===============  ===============
corner   A0 (dB)       gain (%)         code 0 (mV)      code 32 (mV)
=======  ============  ===============  ===============  ===============
tt       28.5 to 29.4  -4.80 (-5.58)    +4.57 (+8.09)    -0.01 (+2.77)
ss_cold  28.4 to 29.9  -4.79 (-5.25)    -0.77 (+1.49)    -5.26 (-3.47)
ss_hot   27.0 to 28.6  -5.33 (-6.47)    +3.55 (+7.36)    -1.39 (+1.29)
fs_cold  28.2 to 29.6  -5.08 (-5.50)    +0.12 (+2.52)    -4.64 (-2.69)
ff_hot   27.7 to 28.3  -5.31 (-6.25)    +10.48 (+17.04)  +5.38 (+11.09)
=======  ============  ===============  ===============  ===============

The string's share is -1.40 % at tt. The string and tree bench (extracted
string, tt) gives 1.30 uA through the two 1 kOhm reference resistors and
0.19 mV across S_top, so tap 0 sits 1.30 mV high and tap 63 1.45 mV low.
With the script's -3.48 % this makes -4.88 %, against -4.80 % in the inl
bench.

The follower bench (follower and bias block, schematic) gives 26.5 to
29.9 dB at the crossings of ``benches/crossings.toml``, in line with the
script's 26.6 to 29.8 dB there.

5 Commands
==========

``make sizing`` runs both scripts. ``python3 sizing/lut.py`` builds the seven tables under ``build/lut/`` in
about 30 s with three ngspice runs at a time. ``python3 sizing/size.py``
prints the table at the locked corners and crossings in about 12 s
(``--ci`` for the locked corners only, ``--published`` adds the published
sizing). ``tests/test_sizing.py`` checks the extraction against a level-1
device of known KP, VTO and LAMBDA.
