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
corner from those tables and prints the headroom window, gain, linearity,
offset, pole ratios and wake-up estimate.

The figures in this record come from ``sizing/size.py`` on the lookup tables
of the kit's devices, unless a bench is named, and no layout is involved. The
sizes are listed in the table below.

=========  ===================  ============  ==================================
device     W / L (um)           gm/ID         reason
=========  ===================  ============  ==================================
M1, M2     7 / 1.5              18 to 28      W x L above 10 um2, top margin
M3, M4     52 / 0.5, 4 fingers  21 to 33      VSG3 low, VDsat4 at 105 C
M5         3.5 / 3, 2 units     9 to 15       bottom margin at ss_cold
M6         3.5 / 3, 5 units     n/a           tail of 2/5 of ibias (8 uA)
C_comp     cap_cmim 17.3 x 17.3 n/a           450 fF, f_u against source pole
switches   PMOS 4 / 0.13 out,   n/a           open the power-down leakage paths
           NMOS 4 / 0.13 tail
=========  ===================  ============  ==================================

2 Changes from the published sizing
===================================

The reference is Sizing for Basic 5T-OTA (H. Pretl), which assumed a supply
of 1.45 V or more. Its figures and the values used here are compared below.

=====================  ==================  =====================  ==================================================
item                   published           this design            reason
=====================  ==================  =====================  ==================================================
tail current           4 uA                8 uA (5:2 from ibias)  slew of the wake-up, active current 28 uA at tt
pair gm/ID, L          10, 5 um            18 to 28, 1.5 um       short pair halves Cgs1 for the source pole
mirror gm/ID, L        5, 5 um             22 to 37, 0.5 um       VSG3 of 0.73 V left M1 no VDS at 1.14 V
tail gm/ID, L          5, 5 um             9 to 15, 3 um          VDS5 is only 0.2 V at vin = 0.7 V and ss_cold
output capacitance     50 fF load          50 fF + 450 fF MIM     f_u below 1/5 of the source pole, doublet above 4 f_u
f_u                    28.6 MHz            17 to 30 MHz           source pole and mirror doublet
A0                     34.8 dB             24 to 28 dB            short devices, A0 is flat so INL stays low
=====================  ==================  =====================  ==================================================

The published sizing has no operating point with VDS1 above VDsat1 at any
corner here, and its mirror pole sits below 3 f_u.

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
limits need 310 fF of C_comp, and 450 fF is drawn to keep the mirror doublet
above 4 f_u. The power-down switches are not in the script: the output
switch carries no DC current, and the tail switch takes about 4 mV of the
bottom margin of M5.

4 Commands
==========

``make sizing`` runs both scripts. ``python3 sizing/lut.py`` builds the seven tables under ``build/lut/`` in
about 30 s with three ngspice runs at a time. ``python3 sizing/size.py``
prints the table at the locked corners and crossings in about 12 s
(``--ci`` for the locked corners only, ``--published`` adds the published
sizing). ``tests/test_sizing.py`` checks the extraction against a level-1
device of known KP, VTO and LAMBDA.
