Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. They worked concrete cases by hand from the kit's
model files and did not simulate. A second reading of the plan added three
cases (S1 to S3). Each row gives the failing case, its severity, the fix taken
into the design, and the test or run that covers it. Where a run is still to
be built, the row names the stage that will add it, and the part stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The trim threshold sat half a step below 160 counts, so a search could
       end one code fast (2.043 ns from an untrimmed 2.000 ns) and about a
       quarter of trims landed above 2.05 ns.
     - high
     - A trial bit is kept while the count is at most N_keep, half a trim
       step above the count of an exact 2.00 ns ring through the launch
       latency (a parameter of ``hopvernier_trim``, 161 by default).
     - ``convert.period_ns`` at every corner runs the real search. The
       self-checking ``trim_tb`` bench against an ideal nearest-code search
       is a later stage (pending).
   * - R2
     - The stage budget of 65 fF at 70 uA gives an 8.4 ns period, and at
       2 ns it costs 1.89 mW.
     - high
     - Ring period and power are budgeted from Ts = 5 C VDD / I, at about
       45 to 50 fF a node and 0.22 mA a ring.
     - ``convert.power_mw`` at typical.
   * - R3
     - With a PTAT reference alone, the untrimmed period spreads 2.3 to 1
       over the corner crossings against a trim reach of 1.97 to 1.
     - high
     - A CTAT leg (a gate-source voltage across res_high_po) is mixed into
       the beta multiplier's PTAT current to flatten the untrimmed period
       over temperature. The trim stays 5 bits.
     - ``step.untrimmed_ts_ns`` at the three corners. The four crossings
       run outside CI and are recorded in ``doc/crossings.md`` at a later
       stage (pending).
   * - R4
     - A single bias diode a ring and small switch devices give a step sigma
       at or above 5 ps.
     - high
     - The ring current is set only by the array, whose units are separate
       instances sized for about 0.4% in current each (0.1% on the 32 to
       34 ratio). The rings have no current-setting devices of their own.
     - ``step_sigma`` (30 fixed-seed samples at typical). The per-device
       sensitivity table is a later stage.
   * - R5
     - The array's shared gate line (24 to 60 pF) settles too slowly for an
       8-cycle wait and moves the trim by up to half a code.
     - medium
     - The search waits 32 clk_ref cycles (640 ns) before each window, and
       the reference start-up bench is loaded by the whole array.
     - ``ref_startup`` with ``hopvernier_core`` as its load, and the ``settle``
       bench (an MSB trim step, gate line within 0.1% of current by 640 ns)
       at every corner.
   * - R6
     - Intervals near zero read 21 instead of 1, and STOP 0.5 ns before
       START reads 15 or 16.
     - high
     - A range flag at STOP presets the previous-sample state, and an
       order-error output (``err``) flags STOP before START.
     - The ``edges`` bench: codes at 0.02 and 0.05 ns, a sweep at 0.95, 1.0
       and 1.05 ns, STOP 0.5 ns before START, at every corner.
   * - R7
     - A TSPC counter and eoc lose their state in about 1 us at 85 C.
     - medium
     - The counter uses static toggle flip-flops with preset, eoc is a
       static latch, and the TSPC flip-flops are held cleared while START is
       low.
     - The ``edges`` bench: 10 us from clr release to START and 10 us of
       hold after the rings stop, at every corner.
   * - R8
     - A synchronous 8-bit counter in the ring domain misses timing at the
       slow corner against a 1.3 ns first trial period.
     - medium
     - An 8-bit ripple counter of toggle flip-flops is read two clk_ref
       cycles after the ring stops.
     - ``trim_flow`` slack rows, a later stage (pending).
   * - R9
     - The convert deck takes 9 to 17 minutes, and CI about 80 minutes on
       2 cores.
     - low
     - Only the slow ring runs during the search, the step bench measures a
       few periods a trial, and faults aim at short benches.
     - CI wall time, recorded in the README from the CI run.
   * - R10
     - The step bench used the search's own decision rule, so a mis-centred
       rule could not be seen there.
     - medium
     - The step bench picks the code nearest 2.00 ns, and the convert bench
       runs the real search.
     - ``step`` and ``convert``. The search's rule against an ideal
       nearest-code search in ``trim_tb`` is pending.
   * - S1
     - The range flag and the first sample switch at nearly the same
       interval through different paths. Between the two (for example a
       flag at 1.03 ns and a sample change at 0.99 ns) the conversion ends
       at once with code 0 or 1 instead of 10.
     - high
     - The range flag is START delayed by about 0.5 ns, taken at the STOP
       edge. Any delay from 0.2 to 0.8 ns is safe, because the first sample
       is 1 over that whole range. The flag does not use START itself, which
       failed for Tin of a few tens of ps (see the detector's failure notes),
       and the ff path is delayed so that the first sample is 1 from Tin = 0.
     - The ``edges`` bench at 0.95, 1.0, 1.05, 1.8 and 1.9 ns on the whole
       circuit, and a scratch sweep from 0 to 1.9 ns with fixed trim codes
       at the three corners (recorded in the detector's failure note).
   * - S2
     - Separate pfet starving devices large enough for matching hold 30 to
       60 fC of channel charge at zero Vds. That charge reaches a 45 to
       50 fF node when the switch turns on, so the mirror current no longer
       sets the edge.
     - high
     - A one-stage run confirmed the case (189 to 271 ps to mid-supply at
       25 to 200 uA, where the mirror current alone gives 0.9 ns). The
       rings have no starving devices. Each ring hangs from one tail node
       that its array units sink directly. The period then goes as about
       I^-0.85, so the array gives 32 units to the slow ring and 34 to the
       fast ring.
     - ``step`` at every corner and ``step_sigma``.
   * - S3
     - START high during the trim keeps the slow ring running after cal
       falls. The search then settles near 2.25 ns, a 112 ps step, with
       done asserted and no error.
     - high
     - The launch gates are AO21 cells. The slow ring runs from
       (start AND done) OR cal and the fast ring from (stop AND done) OR 0,
       so START and STOP are blocked until the trim is done and both still
       see equal delays.
     - A trim run with START held high and one with START pulsing is
       pending.
