==================================
ONDAC runs at the range crossings
==================================

1 Runs
======

The shortest bench of each block was run once at the crossings of the
specification's ranges, outside CI, with ``make crossings`` (configuration
``benches/crossings.toml``, no mismatch samples). The blocks are the kit's
transistors from the schematics, with the extracted string. The crossings are
the ones below. The figures are from the third run, made with the wake
bench as it stands (pins driven straight from 50 ps sources, reltol 1e-3).
Two earlier runs, on the earlier follower and with 1 ns pin ramps through
kit buffers, had also met every row.

===========  =======  ======  =======  ==========  ====================================
crossing     process  vdd     temp     passives    purpose
===========  =======  ======  =======  ==========  ====================================
ff_cold      ff       1.26 V  -40 C    bcs         fast and cold at the high supply
ff_hot_low   ff       1.14 V  105 C    bcs         fast and hot at the low supply
fs_hot_low   fs       1.14 V  105 C    typical     skewed and hot at the low supply
ss_cold_bcs  ss       1.14 V  -40 C    bcs         slow transistors, fast passives
ff_hot_wcs   ff       1.26 V  105 C    wcs         fast transistors, slow passives
===========  =======  ======  =======  ==========  ====================================

2 Results
=========

The table gives the figures of the stab bench (loop through string and tree
at codes 0, 32 and 63), the inl bench (64 codes, endpoint fit) and the wake
bench (the whole circuit, one wake-up at code 63 from pd release 3 ns after a
rising clock edge, the shortest whole-circuit run). The wake bench has no row
of its own. Its figures are held here to the limits of the top bench's rows.

===========  =========  =========  ========  =========  =========  =========  ========
crossing     PM (deg)   A0 (dB)    INL       min step   wake-up    ready      held
                                   (LSB)     (LSB)      (ns)       lead (ns)  (mV)
===========  =========  =========  ========  =========  =========  =========  ========
ff_cold      80.9       27.4       0.071     0.946      231.7      107.4      28.1
ff_hot_low   83.9       24.2       0.114     0.923      231.8      97.1       22.0
fs_hot_low   84.0       24.3       0.127     0.923      231.9      89.0       12.5
ss_cold_bcs  78.7       27.1       0.094     0.936      231.9      101.4      8.0
ff_hot_wcs   84.7       24.8       0.103     0.939      231.7      84.2       13.1
===========  =========  =========  ========  =========  =========  =========  ========

Every block works at every crossing, and every figure meets the limit of its
row (phase margin at least 60 degrees, INL at most 1 LSB, smallest step above
0, wake-up at most 1000 ns, ready lead at least 0, held output at most 50 mV).
No case was added to the project's configuration, because none missed. The
largest offset at code 0 is 16.3 mV at ff_hot_wcs and the gain error reaches
-6.9 % at ff_hot_low, both from the follower's A0 of 24 to 28 dB (design
review R17, mended with the model).
