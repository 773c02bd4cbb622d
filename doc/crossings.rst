==================================
ONDAC runs at the range crossings
==================================

1 Runs
======

The shortest bench of each block was run once at the crossings of the
specification's ranges, outside CI, with ``make crossings`` (configuration
``benches/crossings.toml``, no mismatch samples). The blocks are the kit's
transistors from the schematics, with the extracted string. The crossings are
the ones below. The figures are from the fourth run, on the follower sized
again for gain error (pair 3.5 / 4 um, mirror 104 / 0.5 um, 410 fF), with
each corner run as ``signoff sim benches/crossings.toml stab inl wake
--samples 0``. Three earlier runs, on the earlier followers and with the
pins first driven through kit buffers, had also met every row.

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
ff_cold      81.4       29.1       0.058     0.951      231.7      88.5       27.3
ff_hot_low   83.5       26.5       0.103     0.933      231.8      67.2       21.1
fs_hot_low   83.3       26.7       0.127     0.933      231.9      56.9       12.0
ss_cold_bcs  79.3       28.4       0.095     0.939      231.9      81.1       7.8
ff_hot_wcs   83.4       27.7       0.077     0.950      231.7      50.8       12.6
===========  =========  =========  ========  =========  =========  =========  ========

Every block works at every crossing, and every figure meets the limit of its
row (phase margin at least 60 degrees, INL at most 1 LSB, smallest step above
0, wake-up at most 1000 ns, ready lead at least 0, held output at most 50 mV).
No case was added to the project's configuration, because none missed.

The inl bench's gain error and error at code 0 are listed below. They hold
the string's share as well as the follower's, and A0 above is the lowest of
the stab bench's loop gain at 1 kHz.

===========  =========  ===========
crossing     gain (%)   code 0 (mV)
===========  =========  ===========
ff_cold      -4.56      +6.27
ff_hot_low   -5.90      +6.87
fs_hot_low   -5.71      +4.20
ss_cold_bcs  -5.36      -0.25
ff_hot_wcs   -4.54      +9.75
===========  =========  ===========

The earlier follower (pair 7 / 1.5 um, A0 of 24.2 to 27.4 dB here) gave up to
+16.3 mV at code 0 (ff_hot_wcs) and -6.9 % (ff_hot_low). The follower's A0
stays below the 34.8 dB of the published sizing (design review R17,
Follower sizing section 4).
