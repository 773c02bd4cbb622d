==================
ONDAC datasheet
==================

1 Description
=============

ONDAC is a 6-bit resistor-string voltage DAC with a power-gated unity-gain
buffer on IHP SG13G2, built from the kit's sg13_lv devices, rhigh resistors,
MIM capacitors and standard cells. It sets the reference of a buck
converter's error amplifier and is switched off between set-point updates.
From the release of power-down its output comes within half an LSB (1.6 mV)
of the code's level in 153 to 189 ns over the corners (the model bench's
whole-circuit run, schematic blocks with the extracted string, in the run of
section 4), and the ready flag rises after a fixed count of clock edges
that lies beyond that settling, 232 to 270 ns after the release depending
on the clock's phase (section 4).

A string of 64 rhigh units between the reference taps gives the 64 levels.
It is folded into eight rows with a dummy at each row end, so that linear
gradients cancel in the INL, and a PMOS switch (S_top) disconnects it in
power-down. A binary tree of 126 CMOS transmission gates routes the selected
tap to the non-inverting input of a 5T follower with an NMOS input pair and
a 410 fF MIM capacitor on its amplifier node. The follower's tail is mirrored
from the ibias pin through switches that open in power-down, when an NMOS
also pulls the output to ground, and an output switch whose NMOS half closes
first lets the follower drive vout up from ground. A sequencer on the kit's
standard cells enables the blocks in turn after power-down, registers the
code and raises ready. It runs on a gated rail behind a hand-written power
gate, which draws only leakage in power-down and holds the sequencer in
reset until its rail is up. The block diagram is shown below.

::

   vref_hi --[1k]--+                          d[5:0]
                   S_top (PMOS)                 |
                   |  ondac_string              v
                   |  64 x rhigh   t1..t63   ondac_seq (code register) --> code[5:0]
                   |  8 folded rows ======>  ondac_tree  vsel    ondac_ota
                   |                         126 TGs  =======> (+)          +--> vout
   vref_lo --[1k]--+-- t0                                      (-) <--------+   50 fF
                                                                | vbn       |
   ibias ----> ondac_bias (diode, switches, clamps) ------------+-----------+ pull-down
   pd -------> ondac_pgate (header, rail latch, reset, isolation) --> en_bias, en_str, en_buf, pull_dn
   clk, d ---> ondac_seq on vdd_g -------^                             ready --> pin

The transfer function is vout = vref_lo + code x (vref_hi - vref_lo) / 64 at
the string's taps, that is 0.7 V to 0.896875 V in steps of 3.125 mV with the
nominal references. The follower adds the gain error and offset of
section 9, and its offset can be trimmed (section 8).

2 Pins and timing
=================

The macro has the pins below. Digital pins are 1.2 V CMOS on vdd.

=================  =========  ===============================================================
pin                direction  description
=================  =========  ===============================================================
vdd, vss           supply     1.14 V to 1.26 V
vref_lo, vref_hi   input      0.7 V and 0.9 V reference taps, each through 1 kOhm
ibias              input      20 uA into the pin, from a source whose compliance is no higher
                              than vdd, switched off in power-down
d[5:0]             input      code, asynchronous to clk
trim[5:0]          input      offset trim, offset binary, 32 = no trim, static, at rail levels
                              before pd falls, changed only in power-down
pd                 input      1 = power-down, asynchronous, held at 1 while vdd ramps
clk                input      32 MHz, may stop at either level; reaches one gate in power-down
vout               output     vref_lo + code x LSB into 50 fF, 0 V in power-down
ready              output     1 = vout settled, 0 in power-down
=================  =========  ===============================================================

The timing of the digital pins is given below in clock periods (T = 31.25 ns
at 32 MHz). The sequencer samples d in the low phase after a rising edge of
clk and loads its code register only on a rising edge that finds d equal to
that sample, so the code must hold for a whole period before it reaches the
tree. A pulse of d shorter than a period never reaches vout. It drops ready
for its width, or, if it spans a rising edge of clk, until the confirm and
count of a code change have run.

===================================================  ===================  =========================================
event                                                time                 note
===================================================  ===================  =========================================
d change to ready low                                no clock needed      combinational
d change to code register load                       2.5 T to 3.5 T       d stable for a whole period
d change to ready high                               7.5 T to 8.5 T       five edges after the load
pd release to reset release                          2.0 to 3.0 ns        power gate: rail up, then a delay
reset release to en_bias and en_str                  no clock needed      bias and string start at once
reset release to en_buf                              first rising edge    the amplifier node is clamped until
                                                                          the pull-down lets go
reset release to pull-down release                   second rising edge
reset release to ready high                          falling edge after   if the reset lets go 0.2 to 1.5 ns before
                                                     the seventh rising   an edge, the register can miss d at that
                                                     edge                 edge and hold 0 until d is loaded after a
                                                                          confirm, as for a code change, and ready
                                                                          rises one or two periods later
pd pulse width                                       at least 1 T         shorter pulses may be missed
===================================================  ===================  =========================================

The sequencer was placed and routed by the kit's stock OpenROAD flow (ORFS,
platform ihp-sg13g2) with a 32 MHz clock, and timed at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate.
Its slack is in the flow rows of section 4. The flow's own ``make lvs`` is
left out, because it fails as installed.

3 Operating conditions
======================

The macro is specified over the conditions below.

=====================  ===================  ==================================
parameter              range                note
=====================  ===================  ==================================
supply vdd             1.14 V to 1.26 V
temperature            -40 C to 105 C
vref_lo, vref_hi       0.7 V, 0.9 V         each through 1 kOhm
ibias                  20 uA                into the pin, from a source whose
                                            compliance is no higher than vdd
load on vout           50 fF
clk                    32 MHz
=====================  ===================  ==================================

In power-down the ibias pin's NMOS switch opens and the pin rises to the
compliance of the source that feeds it. The switch is a thin-oxide sg13_lv
device, so a source on a rail above vdd would hold that voltage on its drain
for as long as the macro sleeps. The benches feed the pin from a source on
vdd.

The sign-off runs every row at the corners below. The passives follow the
transistors at the slow and fast corners (wcs and bcs of the kit's resistor,
capacitor and HBT models). The crossings of the ranges (fast and cold, fast
and hot at the low supply, passives against transistors) were run once
outside CI and are recorded in ONDAC runs at the range crossings.

=========  =======  ======  =======  ==========
corner     process  vdd     temp     passives
=========  =======  ======  =======  ==========
tt         tt       1.20 V  27 C     typical
ss_cold    ss       1.14 V  -40 C    wcs
ss_hot     ss       1.14 V  105 C    wcs
fs_cold    fs       1.14 V  -40 C    typical
ff_hot     ff       1.26 V  105 C    bcs
=========  =======  ======  =======  ==========

4 Electrical characteristics
============================

The table gives the worst figure of every row at every corner from one
``signoff run signoff/ondac.toml``, at the commit named above it.
A blank cell is a corner that the row does not name. The transistor benches
simulate the kit's devices with the string's extracted layout and the
schematic netlists of the tree, follower, bias block and sequencer (with
junction areas and estimated wire loads), so the sign-off labels them
"schematic". The DNL and mid-code rows are over 30 mismatch samples with a
fixed seed, the mid-code figure as the mean plus 3 sigma. Rows marked
stretch gate nothing. The limits are the specification's, and the rows
named held_at_wake, release_low, release_rise, iref_powerdown,
code_ready_hold, code_ready_not_early, buffer_slew, buffer_pole,
powerdown_every_die and reset_hold are the project's own. The buffer_slew
and buffer_pole rows come from the step bench, a wake-up and a 4 LSB step
of the follower and bias block alone.

.. include:: tables/rows.rst

5 Power-down current
====================

In power-down the sequencer's rail is off and held at vss, the string, the
bias and the follower are switched off, and vout is pulled to vss. The
current that remains is leakage. The table gives it one line a leakage path
from an operating point of the pd_blocks bench (clock stopped low, code 32,
schematic blocks with the extracted string), where each block takes vdd
through its own source. The header's leakage flows into the NMOS that holds
the sequencer's rail at vss, so it is counted with the power gate. The power rows of section 4 are transient
averages with the clock running, and the powerdown_every_die row holds the
same current with the pins' leakage on 30 mismatch samples at ff_hot.

.. include:: tables/powerdown.rst

The tree's select inverters and the follower now carry most of the current
at ff_hot, and the sequencer behind its header draws less than a tenth of
what it drew on vdd.

6 Noise
=======

The output noise is an estimate from an ngspice .noise analysis of the
analog core at code 32, with its enables and code held static by kit
buffers and the sequencer left out. ngspice has no periodic noise analysis
and its devices are silent in transient, so what the running clock couples
into vout is not in the figure. The figure is the noise_stretch row of
section 4, integrated from 1 kHz to 100 MHz at tt.

7 Follower sizing
=================

The follower was sized by gm/ID from lookup tables of the kit's devices,
starting from the published sizing (Sizing for Basic 5T-OTA), which assumed
a supply of 1.45 V or more. Its lengths and tail current were chosen twice,
first for the headroom window at 1.14 V, the poles and the wake-up time, and
then again for the gain error from the follower's finite open-loop gain.
The table below gives what changed and why. The sizing record (Follower
sizing) holds the operating points and limits at every corner and crossing.

=====================  ==================  ==========================  ================================================
item                   published           this design                 reason
=====================  ==================  ==========================  ================================================
tail current           4 uA                8 uA (2/5 of ibias)         slew of the wake-up, 12 and 16 uA gave less A0
tail boost             none                10-16 uA for 35-41 ns       slew of the wake-up, the loop settles at 8 uA
pair W / L             gm/ID 10, L 5 um    3.5 / 4 um, gm/ID 8-13      A0 against settling, bottom margin of M5
mirror W / L           gm/ID 5, L 5 um     104 / 0.5 um, gm/ID 23-38   VSG3 low enough for M1 at 1.14 V, low gds4
tail W / L             gm/ID 5, L 5 um     2 x 3.5 / 3 um              VDS5 is only 0.2 V at vin = 0.7 V, ss_cold
output capacitance     50 fF load          50 fF + 410 fF MIM          feedback pole above 5 f_u, doublet above 3.7 f_u
A0                     34.8 dB             26.6 to 29.8 dB             pair at VDS = VGS, see below
=====================  ==================  ==========================  ================================================

The first choice (pair 7 / 1.5 um, mirror 52 / 0.5 um, 450 fF) had an A0 of
24.3 to 28.2 dB. Lengthening and narrowing the pair lifts VGS2, which in the
follower is also VDS2, and widening the mirror lowers gds4 at the top code.
The published 34.8 dB was not reached. At VDS = VGS (0.37 to 0.46 V) the lv
NMOS has a gm/gds of only 30 to 35 dB even at 8 um, and a search of 3,144
sizings in the sizing script with the headroom and pole limits held found
at best 29.3 dB at every corner, at 2.8 pF and about 910 ns of wake-up. The
gain error and offset of the follower alone (sizing script) and of the whole
static path with the string's share (inl bench, nominal devices, schematic
blocks with the extracted string, run with ``signoff sim`` at each corner
on the follower of commit b557092)
are given below, with the first choice's inl figures in parentheses.

=========  ===============  ==============  ===============  ==============  =================
corner     A0, script       gain error,     gain error,      offset,         error at code 0,
                            script          inl bench        script          inl bench
=========  ===============  ==============  ===============  ==============  =================
tt         28.5 to 29.3 dB  -3.48 %         -4.80 (-5.58) %  +3.19 mV        +4.57 (+8.09) mV
ss_cold    28.5 to 29.8 dB  -3.68 %         -4.79 (-5.25) %  -2.48 mV        -0.77 (+1.49) mV
ss_hot     27.0 to 28.5 dB  -3.93 %         -5.33 (-6.47) %  +2.11 mV        +3.55 (+7.36) mV
fs_cold    28.3 to 29.5 dB  -3.73 %         -5.08 (-5.50) %  -1.76 mV        +0.12 (+2.52) mV
ff_hot     27.8 to 28.3 dB  -3.68 %         -5.31 (-6.25) %  +10.84 mV       +10.48 (+17.04) mV
=========  ===============  ==============  ===============  ==============  =================

At tt the string's share of the inl bench's gain error is -1.40 %, the drop
across the two 1 kOhm reference resistors, which the follower cannot remove.
The whole-circuit error at ff_hot fell from 17.0 mV (top bench, CI run at
commit 21e80ea) to 10.5 mV (section 4), both on the schematic blocks with
the extracted string.

8 Offset trim
=============

The follower's offset is trimmed by the static pins trim[5:0]. The code is
offset binary: code 32 leaves the follower as it is, codes 33 to 63 raise
vout by 1 to 31 steps and codes 31 down to 0 lower it by 1 to 32 steps. A
step is a unit current of about 32 nA drawn from the follower's mirror node
(trim5 high) or fed into it (trim5 low), which shifts the pair's balance by
u / gm1. Thick-oxide switches driven by the pins themselves select the
units, so no logic decodes the pins, and at code 32 no unit conducts. The
units' reference takes about 1 uA from the tail bias when awake and is off
in power-down. The pins must sit at rail levels before pd falls and change
only in power-down.

The step follows 1 / gm1, so it is smallest cold and largest hot. The table
gives, for each corner, the smallest and largest of the 63 steps and the
range at either end on the nominal devices (trim_sweep bench), and the trim
search on 30 mismatch samples (trim bench): the largest residual at code 32
after the trim, the fewest codes left at either end of the range, and the
largest offset at code 32 of a die trimmed at 27 C and 1.2 V and read at
the corner. All are from the run of section 4 (schematic blocks, extracted
string).

.. include:: tables/trim.rst

A test program trims each die at code 32 with a binary search on the trim
code: it reads vout against 0.8 V at six codes, then at the neighbour of
the last one on the other side of 0.8 V, and keeps the nearer of the two.
Each read follows a power-down cycle, since the pins change only in
power-down. The trim bench runs the same search on operating points of the
analog core.

A die trimmed once at 27 C and 1.2 V keeps the drift of the follower's own
offset, about 41 uV/K and 37 mV/V, which no trim at one temperature removes.
That drift is held as a stretch row at 2 LSB.

At code 32 the trim changes the locked figures as the table below gives,
from the CI runs before the trim (89f7466) and with it (1f51f53). Its
reference adds about 1 uA to the active current. The other changes are
within 0.5 ns, 0.03 deg and 0.4 nA, and the follower's phase margin and
the power-down current lose that little to the capacitance and leakage of
the switches on mir.

=================================================  ===============  ===============
row, worst corner                                  89f7466          1f51f53
=================================================  ===============  ===============
wakeup (ss_hot)                                    270.24 ns        270.24 ns
ready_not_early (ss_hot)                           42.55 ns         42.07 ns
function (ff_hot)                                  10.961 mV        10.964 mV
inl (ss_hot)                                       0.1228 LSB       0.1227 LSB
midcode, 3 sigma of 30 samples (ff_hot)            11.003 mV        11.000 mV
phase_margin (ss_cold)                             80.26 deg        80.23 deg
idd_active (tt)                                    29.43 uA         30.45 uA
idd_powerdown (ff_hot)                             0.2156 uA        0.2160 uA
powerdown_every_die, 30 samples (ff_hot)           0.2343 uA        0.2336 uA
noise_stretch (tt)                                 272.7 uVrms      272.6 uVrms
=================================================  ===============  ===============

9 Model
=======

``rtl/ondac_model.sv`` is a real-number model of the macro with the same
pins, vout being a real. It instantiates the sequencer's RTL, so ready comes
from the real logic. After the pull-down lets go and a delay, vout moves
toward its target at the slew rate and then settles with one pole:

    v_target = vref_lo + code x LSB x (1 + gain error) + offset + (trim - 32) x trim step

It is 0 V in power-down. The model bench takes every parameter at each
corner from block runs on the transistors: the gain error and offset from a
line fit of the core's DC transfer over the 64 codes at trim code 32, the
trim step from a line fit of the follower's output over the 64 trim codes
with its input at the code-32 level, the slew (20 to 80 %) and the pole from
a 4 LSB step of the follower, and the delay from a wake-up of the follower
and bias. It then compares the model's settling time
after a wake-up at code 63 with that of the whole circuit on the transistors.
The table gives the parameters from the same run as section 4.

.. include:: tables/model.rst

The trim step in the table is the slope of a line through the follower's
output at the 64 trim codes. The steps themselves are given per corner in
section 8. The wake-up slew in the table includes the follower's tail boost,
which acts only after a pd release, so a code change in the model slews
faster than on the transistors (review finding B2).

The settling of every one of the 4,032 code-to-code steps through the model
is recorded in ONDAC model code steps, with the tt parameters.

10 Typical curves
=================

The wake-up at code 63 at every corner is shown below, from the model
bench's whole-circuit run (schematic blocks, extracted string) and the model with
that corner's parameters. The small dip as the pull-down lets go is charge
from the pull-down's channel, shared with the amplifier node through the
output switch.

.. image:: figures/wakeup.png

The INL and DNL at every corner with nominal devices are shown below, from
the inl bench (schematic blocks, extracted string), in the run of section 4.

.. image:: figures/inl_dnl.png

The loop gain of the follower, broken at the gate of M2 by a series source
and fed through the string and tree, is shown below at codes 0, 32 and 63
at tt and ss_cold, where the phase margin is lowest, from the stab bench
(schematic blocks, extracted string), in the run of section 4. The phase
is that of the loop gain, so the
phase margin is 180 degrees less its magnitude at the crossover.

.. image:: figures/loop.png

11 Layout
=========

The string is drawn by ``layout/ondac_string.py`` on the kit's rhigh and
sg13_lv_pmos PCells and signed off on its own with zero DRC errors, an LVS
match and its tap INL under mismatch on the extracted layout. Its plot is
shown below. The rest of the macro is not drawn.

.. image:: ondac_string_layout.png

12 Open items
=============

The model has one slew, the
boosted one of the wake-up, so its code changes are faster than the
transistors' (B2). At the end of the boost the follower and bias alone rise
up to 34 mV past their level (ff_hot; step deck run alone at the five
corners). The whole macro rises further, 45.7 mV past its final level in a
wake-up at code 63 at ff_hot (wake bench) and 46.7 mV in the code bench's
wake-up at code 21 at tt, and settles again 85.8 ns and 78.1 ns before
ready (``signoff sim`` of each bench at 124fc0a, schematic blocks with the
extracted string; B1). On 30 mismatch samples at ss_hot the top bench stopped
on 'timestep too small' at vref_hi in 17 runs, so the wake-up under mismatch
comes from the wake bench, which ran on all 30 (README, section 3). In
power-down at trim code 63 the operating point of the follower and bias at
ss_cold needs a transient start, because nodes between the trim's open
switches float (review finding T4). The top bench's whole deck and the
whole CI run are over their budgets of 4 and 25 minutes (README, section
3). Both budgets are listed in
``signoff/pending``. The inl sweep falls back to gmin stepping at most code
changes of a mismatch sample, because of the trim's devices on mir, and the
cause in the solver was not found.
