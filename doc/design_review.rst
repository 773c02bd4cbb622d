==================================
ONDAC design review findings
==================================

1 Findings
==========

The plan was reviewed against the specification before design work began,
and each finding below was worked at the corner where it binds. The table
gives the failing case, its severity, the fix, and the test or run that covers
it. "Later" marks a cover that comes with a part not built yet, and that part
is listed in ``signoff/pending``. No limit of the specification was eased.
The figures in the failing cases are the reviewers' hand estimates from the
plan, not results of a simulation run.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Power-down at ff_hot with the clock running: the clock gate's own
       clock inverters toggle and cost 0.5 to 0.8 uA, over 1 uA in all.
     - serious
     - Static gate of clk and pd ahead of the latch-based clock gate, so no
       node in the macro toggles in power-down. Bench drivers sit on their
       own rail.
     - power bench at ff_hot (``idd_powerdown``).
   * - R2
     - vdd ramps with pd low, or a pd pulse too short for the flops: the
       sequencer starts in a random state, ready may stay high for good.
     - serious
     - pd is held high while vdd ramps. Steps form a shift register cleared
       by pd, ready is the AND of all steps, and the clock runs while any
       step is 0.
     - Icarus tests of the sequencer (pd pulses of 1 T at each step, unknown
       start with pd held at 1). Later: seq bench around the model.
   * - R3
     - Code changed one clock before ready: ready rises on an output that is
       still moving by 197 mV.
     - serious
     - While ready is low the code is sampled each clock and a change restarts
       the count.
     - Icarus tests of the sequencer. Later: seq bench and a transistor run.
   * - R4
     - A floor on A0 does not bound INL. 40 dB at code 63 and 50 dB below
       code 56 gives 0.5 to 1.7 LSB of endpoint INL from the buffer alone.
     - serious
     - The sizing script computes the endpoint-fit INL of the follower error
       over the 64 codes at every corner and crossing and holds it to 0.4 LSB.
     - sizing table; inl bench at every corner (``inl``).
   * - R5
     - Top of the range at fs_cold: VDS1 - VDsat1 is 0 +- 0.03 V against the
       0.05 V needed, whatever the pair's gm/ID.
     - serious
     - The mirror is the lever, at gm/ID of 20 or more at -40 C. The sizing
       script prints both top margins with the 3 sigma offset.
     - sizing table; ``inl`` and ``function`` rows at fs_cold and ss_hot.
   * - R6
     - Source resistance of the string and tree with the pair's Cgs/2 puts a
       pole in the loop; phase margin falls to 25 to 50 degrees while a stiff
       source bench reports 65.
     - serious
     - The stab bench feeds inp through rref, the string and the tree at codes
       0, 32 and 63. The pole is kept above five times f_u.
     - stab bench at every corner (``phase_margin``).
   * - R7
     - One clock per step after a 2-flop synchroniser puts ready near 337 ns
       at the worst phase, and the mirror node charges slowly at en_buf.
     - moderate
     - en_bias and en_str follow pd at once, en_buf rises at the first gated
       edge, pull_dn falls with the synchroniser.
     - top bench at every corner and both clock phases (``wakeup``).
   * - R8
     - A follower with 60 to 65 degrees overshoots by 5 to 13 mV, so a
       first-crossing measure reports settling 8 to 12 ns early.
     - moderate
     - Final value is the mean of the last 50 ns of a window of 500 ns or more
       after ready, settling is the last exit from the band, and a missing
       crossing or ready fails the run.
     - unit tests of the settling measure; top bench.
   * - R9
     - VDsat4 grows to about 0.17 V at 105 C and 1.14 V, and no hot corner at
       the low supply was run.
     - moderate
     - Corner ss_hot (1.14 V, 105 C, passives wcs) added; the mirror is sized
       for its margin there.
     - every row at ss_hot.
   * - R10
     - Mid-code budget used an A0 the published sizing does not reach and
       overstated the random offset.
     - moderate
     - Budget redone with the kit's mismatch figures and the error
       (v - Vbal)/A0.
     - ``midcode`` row, 30 samples at every corner.
   * - R11
     - The kit's default rhigh cell has 7.2 % sigma, and the noise estimate
       rises to 550 to 600 uVrms with the tree resistance counted.
     - minor
     - Unit W of 1 um or more and L of 1.5 um or more (about 4 %).
     - noise bench (stretch row); ``dnl`` row.
   * - S1
     - Awake at code 0 with ready high, the code changes to 63: ready stays
       high while vout moves 197 mV, because it falls only with pd.
     - serious
     - The last sampled code is kept. Any difference from d clears ready at
       once and reopens the clock gate with the analog enables kept on.
     - Icarus tests of the sequencer; top bench code steps
       (``ready_not_early`` over every code change).
   * - S2
     - Ready delay set and checked only at code 63, where the string settles
       fastest; a wake-up at code 32 through the string's mid-point
       resistance can settle after ready.
     - serious
     - The top bench also wakes at code 32 at both clock phases, and reports
       the worst wake-up and ready lead over both codes.
     - top bench (``wakeup``, ``ready_not_early``).
   * - S3
     - S_top left on in power-down draws about 1 uA from the references,
       which neither I(vdd) nor I(ibias) sees.
     - moderate
     - The power bench adds the magnitudes of the reference currents to the
       power-down figure.
     - power bench (``idd_powerdown``).
