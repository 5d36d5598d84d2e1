Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. They worked concrete cases by hand from the kit's
model files and did not simulate. A second reading of the plan added three
cases (S1 to S3). Each row gives the failing case, its severity, the fix taken
into the design, and the test or run that covers it.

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
       self-checking ``trim_tb`` bench checks 39 searches against an ideal
       nearest-code search and the final period against 2.5%, including
       code 16 periods of 2.000, 2.055 and 1.387 ns.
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
       were run outside CI and are recorded in ``doc/crossings.md``.
   * - R4
     - A single bias diode a ring and small switch devices give a step sigma
       at or above 5 ps.
     - high
     - The ring current is set only by the array, whose units are separate
       instances sized for about 0.4% in current each (0.1% on the 32 to
       34 ratio). The rings have no current-setting devices of their own.
     - ``step_sigma`` (30 fixed-seed samples at typical). The model bench
       gives the array's share from the kit's threshold mismatch and the
       units' gm/Id (``model_step_sigma_ps``). No per-device sensitivity
       table was made.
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
     - ``trim_flow``: the stock flow with each ripple stage timed as its
       own clock, fs at 1.40 ns, and a 5% derate at the slow and fast
       corners.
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
     - The step bench applies the search's count rule to the periods it
       measures (F6 below), and the convert bench runs the real search.
     - ``step`` and ``convert``, and the search's rule against an ideal
       nearest-code search in ``trim_tb``.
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
     - The convert bench pulses START ten times during the trim at every
       corner; ``make trim-start-held`` holds START high through the search
       and records the code and period beside the pulsing run in
       ``doc/trim-start-held.md``.

Review of the first circuit
---------------------------

The landed circuit was then read and simulated on the schematic (a transfer
curve at the three corners, the supply crossings, 10 mismatch samples of the
step bench at ss_cold and ff_hot). Every locked row was met; the cases below
are what was left.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - 1 fF on each node of the slow ring alone moved the trimmed step from
       98.8 to 122.9 ps at tt, because the trim sets Ts only.
     - high
     - One ring cell drawn once and placed twice, mirrored, with mirrored
       tails, launch gates and buffers, and equal slow and fast drain buses.
     - ``step`` and ``step_sigma`` on the extracted core, ``core_step`` in
       the core's own configuration, and the rings' extracted node
       capacitances side by side in ``doc/layout.md``.
   * - C2
     - Numerical noise: Tin from 0.64 to 0.76 ns in 20 ps steps read 7, 7,
       6, 7, 8, 7, 8 at the whole-circuit decks' settings.
     - high
     - reltol 1e-4 and a 20 ps bound in the edges and sweep decks (since
       release 2 a 1 ns bound, under which the truncation error keeps the
       step near 20 ps while the rings run and the sweep reads the same
       codes at tt). The
       convert deck runs the KLU solver at the default reltol, because at
       1e-4 it took 29.1 minutes a corner against 13.9 with the same trim
       code and codes within 0.5 LSB
       (``doc/failures/convert-tolerance-cost.md``). Since release 2 it sets
       trtol = 1 with a 1 ns bound, which the step search needs
       (``doc/failures/convert-ring-tolerance.md``).
     - The own rows ``sweep_monotonic`` and ``sweep_transitions`` of the
       ``sweep`` bench: Tin from 0.84 to 1.00 ns in 20 ps steps, two code
       transitions, codes never decrease, at every corner.
   * - C3
     - With START held high for 20 ns, Tin = 1.85 ns gave no eoc, and the
       rings ran as long as the inputs stayed high.
     - medium
     - Edge-set launch latches inside the core, identical on both paths,
       cleared by clr or eoc inside the (latch AND done) term.
     - ``edges`` with START and STOP pulses 1 ns wide at every corner: own
       rows ``pulsed_t250`` and ``pulsed_t1250``, with ``near_zero_t20``,
       ``near_zero_t50`` and ``range_ends``.
   * - C4
     - The ripple counter settled up to 0.47 ns (tt) and 1.14 ns (ss_cold)
       after eoc rose, so a code latched on eoc was wrong in 14 of 51
       conversions.
     - medium
     - eoc leaves through two static flip-flops, about 1.5 fast periods
       after the internal latch.
     - Own rows ``code_at_eoc_edges`` and ``code_at_eoc_sweep``: the code at
       the rising edge of eoc equals the final code in every conversion.
   * - C5
     - In 10 mismatch samples ff_hot trimmed to code 0 twice and ss_cold to
       code 31 once.
     - medium
     - The DAC's fixed part went from 32 to 22 units, with the unit current
       raised to centre the corners (``doc/failures/reference-trim-reach.md``
       and the attempts in ``doc/attempts/``).
     - Own rows ``trim_margin_code`` and ``trim_margin_period`` with 10
       samples at ss_cold and ff_hot on the step bench.
   * - C6
     - At ss_cold the bias device xb1 had Vds 0.13 V against Vdsat 0.17 V.
     - medium
     - Wider pfet diode and copy in the core's cascode bias, and a narrower
       cascode-bias diode in the reference.
     - ``make headroom``, recorded in ``doc/headroom.md``.
   * - C7
     - The reference's PTAT resistor was 1 um wide, a width the kit's
       generator does not draw.
     - low
     - 1.41 um wide and 100 um long, the same number of squares.
     - The reference netlist; ``ref_startup`` and ``step`` at every corner.
   * - C8
     - fs drove an ideal bridge alone, while on the chip it clocks a
       flip-flop.
     - low
     - fs drives a kit flip-flop's clock pin beside the bridge, ff an equal
       dummy.
     - The whole-circuit decks.
   * - C9
     - The hv prefix reads as high voltage in SKY130.
     - low
     - Blocks renamed to hopvernier_, the detector's cells to det_.
     - The tree.
   * - C10
     - CI took 29.7 minutes and 160 minutes of simulation, and the extracted
       core and a tighter tolerance would pass both limits.
     - medium
     - Only convert runs the real trim; the other whole-circuit decks take
       their code from a .control search.
     - The run times of the CI run, given in the closing note of the stage.
   * - C11
     - The transitions sat at -2.5, -34 and -94.5 ps plus step x code at
       ff_hot, tt and ss_cold, so at ss_cold Tin of 1.92 to 2.00 ns read 0.
     - high
     - fs and ff pass through matched buffers into equal loads, and a dummy
       inverter on the ff path sets the start of code 10, so the fixed
       offset varies by about 20 ps over the corners. The planned ring tap
       was drawn and tried, and wrapped every Tin above about 1.75 ns
       (``doc/failures/detector-late-tap-wrap.md``); it stays drawn, loaded
       by dummies.
     - Own rows of ``sweep``: ``top_t1920`` and ``top_t1950`` (18 to 20) and
       ``code10_start`` (0.94 to 0.99 ns, 10 ps sweep).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With 1 ns pulses the detector, reading the START and STOP pins, kept
       its flip-flops cleared at Tin = 0.25 ns and set err at 1.25 ns.
     - high
     - The latched START and STOP leave the core as ports (startl, stopl)
       and drive the detector's hold-clear, range flag and order flag.
     - ``edges`` with 1 ns pulses at every corner.
   * - F2
     - If clr or eoc gated the ring enable after the cal term, the slow ring
       would never run during the trim.
     - medium
     - clr and eoc clear only the launch latches; cal is its own OR term.
     - ``convert``, whose clr is high through the trim, at every corner.
   * - F3
     - The START-disturbed trims, the tighter tolerance and the serial
       configurations passed 180 minutes of simulation.
     - high
     - convert's own trim runs with START pulsing; START held high is a
       recorded make target; the configurations run side by side in CI.
     - The run times of the CI run.
   * - F4
     - A ring-load fault cannot fail the model's agreement if the model fits
       each ring on its own.
     - medium
     - The model fits one ring law and predicts the other ring from the unit
       ratio.
     - The ``ring_load`` fault, which loads the slow ring's stages in the
       layout script and the schematic and fails ``model_agreement``
       (-87% at tt when the patched copy was run).
   * - F5
     - A fault that patches only the layout script is not seen unless the
       fault's copy rebuilds the layout.
     - medium
     - Every fault on the drawn core patches the layout script and the
       schematic together and has ``build = "make layout"``.
     - The faults check.
   * - F6
     - A wider trim has a coarser top step, and a nearest-code search in
       the step bench cannot show the real rule's residual.
     - medium
     - The step bench applies the count rule, floor((320 ns - latency)/Ts)
       + 1 kept while at most N_keep, to the periods it measures. N_keep
       stays 161 (``doc/failures/reference-trim-reach.md``).
     - ``trim_margin_period`` with 10 samples at ss_cold and ff_hot, and
       ``convert.period_ns`` at every corner.

Review of the model, the trim logic and the flow
------------------------------------------------

The model bench, the trim testbench, the flow script, the overflow bit of
the trim counter and the two new planted faults were read by a reviewer who
had no part in them, with the specification, the plan and the landed files.
The reviewer ran the model bench at tt and ss_cold, the testbench with 20
RTL mutants, and the flow once. The first row comes from the testbench
itself.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The trim counter wraps. A trial period below about 1.25 ns gives
       more than 255 edges in the window, the count reads small, the bit is
       kept, and the search ends at code 31 instead of 0 (three testbench
       cases with code 16 periods of 1.10 to 1.24 ns).
     - medium
     - A sticky overflow bit, set by the falling edge of the counter's top
       stage, reads as a ring too fast (``doc/failures/trim-counter-wrap.md``).
     - ``trim_tb``: the three cases end at code 0.
   * - M2
     - The stage held at its switching point for .noise passes only 138 uA
       at tt against the 188 uA of the 32 slow units, so it pulls the tail
       to 0.11 V and puts the units in triode. The bench then stopped on its
       own unit-current check at tt and ss_cold, so ``inl`` and
       ``model_agreement`` got no value there.
     - high
     - The stopped slow ring stays on the tail in the .noise deck, so its
       keeper carries the rest of the units' current at the running tail
       level. The bench still checks the units' current against the trimmed
       trial.
     - ``model`` at every corner.
   * - M3
     - A failure in the .noise part, which serves only the stretch jitter
       row, hid the step and INL figures.
     - medium
     - The bench prints the step, agreement, INL and DNL figures before it
       runs .noise. signoff voids the whole run when the command exits
       non-zero, so a .noise failure still fails every row of the bench.
     - ``model`` logs.
   * - M4
     - The mirror-mismatch sigma used the gm/Id of triode units (6.6 against
       8.8 for a saturated master at tt).
     - low
     - gm/Id is taken from the masters, which are diodes on the same gate
       line and always saturated.
     - ``model_step_sigma_ps``.
   * - M5
     - The transistor step of ``model_agreement`` came from two cycles. At
       ss_cold the per-cycle step ripples between 98.1 and 102.6 ps, so two
       cycles against a fit over 19 moved the error by 2%.
     - low
     - The transistor step is the slope of t_s(k) - t_f(k) over cycles 1 to
       19, the cycles a conversion uses, and the trials average six periods.
     - ``model`` at every corner.
   * - M6
     - The ring-load fault adds a full set of gate loads and misses the
       agreement limit by far more than its width, so it does not test the
       limit near its edge; the step rows would catch it too.
     - low
     - Kept as it is, because the planted fault is defined as the slow
       ring's stage load doubled. A smaller asymmetric load was not planted.
     - The faults check.

Review of release 1 as built, and of the plan for the step trim
----------------------------------------------------------------

Release 1 was read as built, with a few probes on the extracted core and
the step bench at corners outside CI, and the plan for the step trim and
the coarse counter was read by hand and with short calculations ("Review of
release 1 as built" and "Review of the plan for releases 2 and 3" in the
design review of the plan). The rows below are the ones the step trim
carries. G4 and G5 belong to the coarse counter and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A START edge during the trim with clr low set the slow latch, which
       only clr or eoc cleared, so the next STOP converted from done rather
       than from START.
     - medium
     - The latch clear is clr OR eoc OR NOT done (a third series pfet and
       parallel nfet, and an inverter on done), in the schematic and the
       drawn launch cell.
     - ``trim_disturb`` on the edges deck at every corner.
   * - G3
     - With both rings running in the step search, an armed detector counts
       the fast ring's edges into the first conversion.
     - high
     - The detector is cleared by clr OR NOT done (its clr buffer is a NOR
       with done inverted).
     - ``trim_disturb``: clr stays low through a trim with both rings
       running, one START and one STOP pulse, then Tin = 0.25 ns.
   * - E2
     - The rings pulled each other through 105 fF of iref-to-tail and 30 fF
       of vc-to-tail wiring: the slow period with the fast ring running
       moved by -12.9 ps (ss_cold) and +12.7 ps (ff_hot) over cycles 2 to 4.
     - medium
     - A vss track between each tail track and iref in every array row, and
       20 by 20 um MIM capacitors on iref and vc. iref-to-tail is now 7.7
       fF and vc-to-tail 15.5 to 17.0 fF (``doc/layout.md``). The row is
       still missed at tt (-2.07 ps) and ss_cold (-4.12 ps) in the rehearsal
       of 21f1e95, after three recorded attempts, and is listed in
       ``signoff/pending`` (``doc/attempts/ring-pulling.md``).
     - ``ring_pulling`` on the step bench (pulling = 1) at every corner.
   * - E3
     - The benches' searches took the period from 2 to 6 cycles while the
       logic counts about 160, so they picked other codes than convert's
       real search.
     - medium
     - One search include (``benches/trim_search.inc``) for the step,
       edges, sweep and transfer decks, and the same rules in the model
       bench. It applies the logic's count rule and N_KEEP to the window
       count predicted from the launch latency and the period over cycles
       1 to 8 at the default reltol, as convert's search runs, and the step
       search's table and confirm rule to the 8-beat count predicted from
       each ring's period over cycles 1 to 19. The logic's full windows are
       not simulated in these decks, because a 320 ns window costs about
       140 s at reltol 1e-4, which 64 step runs cannot afford.
     - The README compares convert's codes with the step bench's.
   * - E4
     - The code-10 start sat on both edges of its window and rested on
       minimum entry inverters whose mismatch was never simulated.
     - medium
     - The entry inverters xbfs1 and xbff1 are twice minimum, and the
       trimming load on ffb twice larger, so its delay is kept. Four times
       minimum was tried first and put the conversion power at 1.514 mW
       against 1.5 mW at tt (doc/failures/detector-entry-power.md). A
       recorded target (``make code10-mismatch``) runs the sweep with 5
       mismatch samples at tt. On 21f1e95 it read starts of 0.94 to 1.02 ns
       (sigma 32 ps, nominal 0.96 ns), one sample outside the nominal row's
       0.94 to 0.99 ns; every sample still read 19 or 20 at 1.92 and 1.95 ns
       (``doc/code10-mismatch.md``).
     - ``code10_start`` at every corner.
   * - H1
     - One trim of Ts leaves about one part in ten outside 93 to 107 ps,
       more at cold fast corners, because the step also follows the ring
       law's exponent and each part's mismatch.
     - high
     - The step trim: 33 whole fast units, a fixed half unit and a 5-bit
       fraction group, set at start-up by an 8-beat count after the period
       search.
     - ``step_trimmed``, ``step_trimmed_mismatch``, ``ratio_margin_code``,
       ``step_sigma_trimmed``, ``convert_step`` and their -40 C rows.
   * - G1
     - With N_BEAT = 161 the ratio sits 1.1% low.
     - medium
     - N_BEAT = 159. The single confirming trial guarantees a ratio within
       about -1.25% to +1.25% of 20 (one count either way), which the
       trim testbench checks with the step budget of 97 to 103 ps.
     - ``trim_tb``, the step rows.
   * - G2
     - Five 8-beat trials would triple the ring activity of convert.
     - high
     - One trial at ratio 16 gives the code through a table of 31 count
       thresholds, and one trial at that code keeps it or moves it by one.
       The rings stop at the ninth beat. Both rings run 0.67 us in all at a
       100 ps step at the drawn core's launch phase, and up to 0.76 us at
       the worst phase with a 90 ps step (trim testbench).
     - convert's run time.

Review of release 2 as built, and of its close-out plan
--------------------------------------------------------

Release 2 was read as built with probes on the extracted core ("Review of
release 2 as built", S1 to S7), and the work order for those rows was read
by a second reviewer ("Review of the close-out plan for release 2", V1 to
V5), both in the design review of the plan. Note that these S rows are not
the S1 to S3 of the first reading of the plan above.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The step bench's searches picked other codes than the logic (ratio
       14 against 16 at ss_cold, trim 13 against 12 at tt), because they
       predicted from each ring alone over cycles 1 to 8 and ran the period
       trials at trtol 7 and reltol 1e-3, which put the period 0.25 to
       0.39% long.
     - high
     - The step search launches both rings together and counts from rises
       12 to 34. A period trial whose short count lies within 2 of N_KEEP
       is run again and counted from rises 15 to 40, over which the ring
       has settled. Every trial runs at trtol 1 and reltol 3e-4. The step
       rows take the step with both rings running, cycles 1 to 19, at the
       final codes.
     - ``make search-record`` (predictions against a whole 320 ns window
       and an 8-beat run read by the sampler rule); the codes of convert
       and the step bench in the README.
   * - S2
     - The step drifted after launch: +1.01 ps at ss_cold from cycles 1 to
       19 to cycles 20 to 180. Almost all of it was the first period of each
       ring, 49 ps short in fs and 68 ps in ff, because the output buffer's
       o1 started its first rising edge from vss instead of the 94 to
       128 mV it keeps while running.
     - high
     - xbd (0.42/0.5 um, gate on n5) empties o1 while n5 is high, in the
       schematic and the drawn buffer (``doc/failures/core-launch-drift.md``).
       The late tap's sinks, which drove only a dummy, carry no current
       now, which pays for xbd's supply current at tt.
     - ``launch_drift`` at every corner and ``launch_drift_cold_fast``.
   * - S3
     - ring_pulling held the release open on a shift that the step search
       removes: both rings move together while both run.
     - medium
     - The row and its figure are kept with out_of_reach after three
       recorded attempts; the step bench prints the fast ring's pulling,
       the step's and the gap's residual from a line beside it
       (``doc/attempts/ring-pulling.md``).
     - ``ring_pulling``, ``launch_drift``.
   * - S4
     - The step search could not recover from a lost beat, and nothing
       flagged a failed search.
     - medium
     - A confirming count outside 157 to 163 reruns both trials once, with
       the estimate from the lower of the two counts at code 16. trim_err
       is set by a timeout, a second confirming count outside 157 to 163,
       or either search ending on code 0 or 31.
     - ``trim_tb`` (222 cases: lost beats in each trial, dead rings, stuck
       fs, trim code 33, ratio code 34), ``trim_error_flag`` on convert,
       ``step_search_flag``.
   * - S5
     - The flow timed no pulse width, while fs and ff are high for 69 to
       83% of a period.
     - low
     - fs and ff are constrained with their measured waveform per corner,
       ss -40 C 1.60 V is timed too, and the ring-clocked registers are
       mapped to dfbbp. With the waveform measured after xbd (W1) every
       corner is met (``doc/attempts/trim-pulse-width.md``).
     - ``trim_pulse_slow``, ``trim_pulse_cold``, ``trim_pulse_fast``,
       ``trim_slack_cold``.
   * - S6
     - The transfer curve and block currents came from release 1.
     - medium
     - ``make block-currents`` was rerun on the final design. The transfer
       curve was not rerun in this session (see the datasheet).
     - ``doc/block-currents.md``.
   * - S7
     - CI had no headroom: 46 min wall and about 320 min of simulation,
       convert near its time-out.
     - high
     - One tolerance record (``make tolerance-record``) chose trtol 1,
       reltol 3e-4 and a 1 ns bound for every deck that runs the rings, the
       cheapest setting that held both periods within 0.02% of reltol 1e-5.
       convert is allowed 90 minutes. The budget is still missed; the
       README gives the figures and what stops them.
     - the run times in the README.
   * - V1
     - A lost beat in the first trial sends the estimate to 24, and one
       move cannot get back.
     - high
     - The rerun of both trials at ratio 16, as under S4.
     - ``trim_tb``: a lost beat in the first, the confirming and the
       rerun's trial, each ending on the right code with trim_err low.
   * - V2
     - The CI budget could not close as written.
     - medium
     - The drift comes from the ring-pulling run, lengthened to 440 ns.
       convert has 90 minutes.
     - the run times in the README.
   * - V3
     - A window of N_BEAT - 3 to N_BEAT + 5 lets a count two codes off pass.
     - medium
     - The rerun and trim_err window is 157 to 163.
     - ``trim_tb`` step cases against an ideal nearest code.
   * - V4
     - A drift limit of 0.5 ps on top of the search's 102.7 ps exceeds the
       97 to 103 ps rows.
     - medium
     - The drift limit is 0.3 ps at the 10 ps bound and reltol 1e-4. The
       fix kept conversion power at tt within 1.5 mW.
     - ``launch_drift``, ``conversion_power``.
   * - V5
     - trim_err stayed low on a ring that the period trim cannot reach.
     - medium
     - trim_err is set when either search ends on code 0 or 31.
     - ``trim_tb``: trim code 33 and ratio code 34 set trim_err.
   * - W1
     - The ring waveform in the constraints and the datasheet predated xbd
       (69 to 83% high).
     - low
     - Measured again on the extracted core: 41 to 43% high. trim_flow
       meets every pulse check.
     - ``trim_pulse_cold``, ``trim_pulse_slow``, ``trim_pulse_fast``.
   * - W2
     - The conversion power left out the trim logic, whose ring-clocked
       registers and clock trees kept switching in every conversion.
     - high
     - Kit clock gates on fs and ff close at done. convert counts the
       logic's cells.
     - ``conversion_power``, ``logic_clocks_still``, ``trim_tb``.

Results
-------

Every locked row after this work, from the run of ``.ci/run`` on a clean
clone of commit bd25a0e. The worst value over the three corners is given;
the README carries each row's corner and the project's own rows.

.. list-table::
   :header-rows: 1
   :widths: 40 20 16 24

   * - Row
     - Limit
     - Worst
     - Source
   * - Conversion error, Tin = 0.25, 0.75, 1.25 and 1.85 ns
     - within 2 LSB
     - 0.50 LSB
     - whole circuit, extracted core
   * - Trimmed slow-ring period
     - 1.95 to 2.05 ns
     - 2.029 ns
     - whole circuit, extracted core
   * - Conversion power at tt
     - at most 1.5 mW
     - 1.44 mW
     - whole circuit, extracted core
   * - Trimmed step
     - 93 to 107 ps
     - 97.3 ps
     - extracted core
   * - Step sigma, 30 samples at tt
     - at most 5 ps
     - 2.66 ps
     - extracted core
   * - Reference settling, ramp and zero state
     - at most 2 us
     - 0.38 us
     - schematic reference, extracted core
   * - Reference loop gain
     - at most -1 dB
     - -9.04 dB
     - schematic reference, extracted core
   * - INL over 0 to 1.9 ns
     - at most 0.5 LSB
     - 0.051 LSB
     - model
   * - Model step against the transistors' step
     - within 5%
     - +0.77%
     - model against extracted core
   * - Accumulated jitter at 19 cycles (stretch)
     - at most 0.2 LSB
     - 0.014 LSB
     - model, an estimate from .noise of one ring stage
   * - Untrimmed step (stretch)
     - 85 to 115 ps
     - 69.5 ps, missed
     - extracted core
   * - Trim testbench failures, cases, unknown outputs
     - 0, at least 32, 0
     - 0, 39, 0
     - Icarus, RTL
   * - Trim logic slack at the slow and fast corners, 5% derate
     - at least 0 ns
     - 0.193 ns
     - routed
   * - Trim logic route violations
     - 0
     - 0
     - routed
