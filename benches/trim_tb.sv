// Self-checking testbench of the start-up trim around a model of both rings.
`timescale 1ns / 1fs

module trim_tb;

  // LIMITS AND TIMING
  localparam real TARGET = 2.00;  // trimmed period, ns
  localparam real TOLERANCE = 0.025;
  localparam real WINDOW = 320.0;  // count window, 16 clk_ref cycles, ns
  localparam int N_BEAT = 159;
  localparam real RATIO_TARGET = 20.0;
  localparam real STEP_MIN = 0.097;  // trimmed step budget, ns
  localparam real STEP_MAX = 0.103;
  localparam real ARCHITECTURE_HIGH = 1.009;  // upper ratio figure of the architecture, for the log only
  localparam int STEP_TRIAL_CYCLES = 32 + 25 + 3;  // settle, ring timeout and read
  localparam int DONE_CYCLES = 5 * 50 + 2 + 2 * STEP_TRIAL_CYCLES;
  localparam int RERUN_DONE_CYCLES = DONE_CYCLES + 2 * STEP_TRIAL_CYCLES;  // with the step search run twice
  localparam int CONFIRM_LOW = N_BEAT - 2;  // confirming counts that need no rerun
  localparam int CONFIRM_HIGH = N_BEAT + 4;
  localparam int DONE_TIMEOUT = 600;
  localparam int HOLD_CYCLES = 100;  // reset held 2 us after the supply is stable
  localparam int WATCH_CYCLES = 100;
  localparam int UNKNOWN_LINES = 10;

  // The confirming trial keeps its code while its count reads N_BEAT to
  // N_BEAT + 2, and a count reads within one of its exact value, so a
  // final ratio from (N_BEAT - 1) / 8 to (N_BEAT + 3) / 8 is what the
  // search can resolve.
  localparam real RATIO_LOW = (N_BEAT - 1) / 8.0;
  localparam real RATIO_HIGH = (N_BEAT + 3) / 8.0;

  // Step error of each code in percent, fixed so that the code steps differ
  // from the ideal law. The widest step is at the carry from 15 to 16.
  real step_error[32] = '{
      0.10, -0.20, 0.25, -0.05, 0.15, -0.30, 0.05, 0.20,
      -0.15, 0.30, -0.10, 0.00, 0.20, -0.25, 0.10, 0.30,
      -0.30, 0.05, -0.20, 0.15, -0.05, 0.25, -0.15, 0.10,
      -0.25, 0.20, 0.00, -0.10, 0.30, -0.20, 0.05, -0.15
  };

  // Error of each ratio code's fraction current, in 1/32 of a unit. The
  // widest step is again at the carry from 15 to 16.
  real fraction_error[32] = '{
      0.05, -0.10, 0.10, 0.00, -0.05, 0.15, -0.10, 0.05,
      0.10, -0.15, 0.00, 0.10, -0.05, -0.10, 0.05, 0.15,
      -0.15, 0.00, 0.10, -0.05, 0.05, -0.10, 0.15, 0.00,
      -0.15, 0.10, -0.05, 0.05, -0.10, 0.10, 0.00, -0.05
  };

  logic clk_ref = 1'b0;
  logic rst_n;
  logic fs;
  logic ff;
  logic cal;
  logic cal_f;
  logic done;
  logic [4:0] trim;
  logic [4:0] ratio;
  logic trim_err;

  real latencies[3] = '{1.93, 1.89, 2.13};  // typical, fastest and slowest corner, ns

  // slow ring
  real ring_ts16 = 2.0;  // slow period at code 16 before trim, ns
  real ring_latency = 1.93;  // cal rising to the first fs rising edge, ns
  bit ring_enable = 1'b0;
  logic fs_ring = 1'b0;
  logic fs_flip = 1'b0;
  real slow_duty = 0.5;  // high time over period at the logic's threshold

  // fast ring
  bit fast_enable = 1'b0;
  real fast_latency = 1.81;  // cal_f rising to the first ff rising edge, ns
  real fast_alpha = 0.85;  // period as current^-alpha
  real fast_mismatch = 0.0;  // period error against the slow ring, percent
  real fast_duty = 0.5;
  bit bounce_enable = 1'b0;

  // faults
  bit fs_stuck_high = 1'b0;
  bit fs_stuck_low = 1'b0;
  bit lost_trials[1:4] = '{1'b0, 1'b0, 1'b0, 1'b0};  // step trials in which one beat is missed
  logic fs_mask = 1'b0;
  int lost_beats = 0;

  int failures = 0;
  int cases = 0;
  int period_cases = 0;
  int step_cases = 0;
  int fault_cases = 0;
  int unknown_outputs = 0;
  int unknown_events = 0;
  int unchecked_periods = 0;
  int unchecked_ratios = 0;
  int unchecked_steps = 0;
  int other_code = 0;
  int other_ratio_code = 0;
  int above_architecture = 0;
  int bounces = 0;
  bit monitor_armed = 1'b0;
  bit monitor_on = 1'b0;
  bit converting = 1'b0;  // both rings free-running after done, as in conversions
  int gated_edges = 0;  // ring edges past the clock gates while converting
  int leak_cases = 0;

  // both rings' run time and the counts, per step search
  real trial_start;
  real trial_ns[$];
  int trial_codes[$];
  int readings[$];
  real worst_count_error = 0.0;
  int timing_set = -1;  // index of the run-time set being run, -1 outside them
  real set_trial_ns[3] = '{0.0, 0.0, 0.0};
  real set_search_ns[3] = '{0.0, 0.0, 0.0};
  real first_phase_ns[3] = '{0.0, 0.0, 0.0};
  real worst_trial_ns = 0.0;
  real worst_search_ns = 0.0;
  int worst_search_case = 0;

  hopvernier_trim dut (
      .clk_ref(clk_ref),
      .rst_n(rst_n),
      .fs(fs),
      .ff(ff),
      .cal(cal),
      .cal_f(cal_f),
      .done(done),
      .trim(trim),
      .ratio(ratio),
      .trim_err(trim_err)
  );

  always #10 clk_ref = ~clk_ref;

  assign fs = fs_stuck_high || (!fs_stuck_low && ((fs_ring ^ fs_flip) || fs_mask));

  // RING MODEL
  // DAC current Iu (22 + code), tail-fed ring period as I^-0.85
  function automatic real slow_period(input real ts16, input int code);
    return ts16 * ((22.0 + 16.0) / (22.0 + code)) ** 0.85 * (1.0 + step_error[code] / 100.0);
  endfunction

  // The fast tail has 33.5 units and the fraction group against the slow
  // ring's 32, from the same trimmed current.
  function automatic real fast_period(input real ts16, input int code, input int ratio_code);
    real units = 33.5 + (ratio_code + fraction_error[ratio_code]) / 32.0;
    return slow_period(ts16, code) * (32.0 / units) ** fast_alpha * (1.0 + fast_mismatch / 100.0);
  endfunction

  // Ts/(Ts - Tf), the fast cycles of one beat
  function automatic real beat_ratio(input real ts16, input int code, input int ratio_code);
    real ts = slow_period(ts16, code);
    return ts / (ts - fast_period(ts16, code, ratio_code));
  endfunction

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // Edge times are kept as exact reals and each delay is taken from the
  // current time, so rounding to the time step does not accumulate.
  initial begin : slow_ring
    real next_edge;
    logic level;
    forever begin
      @(posedge cal);
      if (!ring_enable) continue;
      next_edge = $realtime + ring_latency;
      level = 1'b1;
      forever begin
        #(next_edge - $realtime);
        if (cal !== 1'b1) break;
        if ($isunknown(trim)) begin  // unknown trim, unknown ring
          fs_ring = 1'bx;
          next_edge = next_edge + 1.0;
        end else begin
          fs_ring = level;
          next_edge = next_edge + slow_period(ring_ts16, trim) * (level ? slow_duty : 1.0 - slow_duty);
        end
        level = ~level;
      end
      fs_ring = 1'b0;
    end
  end

  always @(negedge cal) fs_ring = 1'b0;

  initial begin : fast_ring
    real next_edge;
    logic level;
    ff = 1'b0;
    forever begin
      @(posedge cal_f);
      if (!fast_enable) continue;
      next_edge = $realtime + fast_latency;
      level = 1'b1;
      forever begin
        #(next_edge - $realtime);
        if (cal_f !== 1'b1) break;
        if ($isunknown(trim) || $isunknown(ratio)) begin
          ff = 1'bx;
          next_edge = next_edge + 1.0;
        end else begin
          ff = level;
          next_edge = next_edge + fast_period(ring_ts16, trim, ratio) * (level ? fast_duty : 1.0 - fast_duty);
        end
        level = ~level;
      end
      ff = 1'b0;
    end
  end

  always @(negedge cal_f) ff = 1'b0;

  // SAMPLER BOUNCE
  // Where the fast edge has just passed an edge of fs, the next sample is
  // made to read the old level once more, as a sampler that resolves late
  // near coincidence would. Each beat then reads 0, 1, 0, 1 and each fall
  // 1, 0, 1, 0, which counts extra beats unless the lockout covers them.
  logic bounce_level = 1'b0;  // fs at the last ff rising edge

  always @(posedge cal_f) bounce_level = 1'b0;

  always @(posedge ff) begin : bounce
    real period;
    if (cal_f === 1'b1 && bounce_enable && fs_ring !== bounce_level && !$isunknown(fs_ring)) begin
      period = fast_period(ring_ts16, trim, ratio);
      bounces++;
      fork
        begin
          #(period - 0.05) fs_flip = 1'b1;
          #0.1 fs_flip = 1'b0;
        end
      join_none
    end
    bounce_level = fs_ring;
  end

  // LOST BEAT
  // After the third beat of a chosen trial, fs is held high for one beat, so
  // the sampler sees no low run and misses the fourth. The count then spans
  // nine beats and reads about 1/8 high.
  int trial_beats = 0;

  always @(posedge dut.beat_clear) trial_beats = 0;

  always @(posedge dut.beat) begin : lose_beat
    int trial;
    real beat_ns;
    trial = trial_codes.size();
    trial_beats++;
    if (trial >= 1 && trial <= 4 && lost_trials[trial] && trial_beats == 3 && !$isunknown(ratio)) begin
      beat_ns = slow_period(ring_ts16, trim) * beat_ratio(ring_ts16, trim, ratio);
      lost_beats++;
      fs_mask = 1'b1;
      #(beat_ns) fs_mask = 1'b0;
    end
  end

  // STEP SEARCH RECORD
  always @(posedge cal_f) begin
    trial_start = $realtime;
    trial_codes.push_back($isunknown(ratio) ? -1 : int'(ratio));
  end
  always @(negedge cal_f) if (rst_n === 1'b1) trial_ns.push_back($realtime - trial_start);
  always @(posedge dut.beat_clear) if (rst_n === 1'b1 && dut.trimmed) readings.push_back(int'(dut.reading));

  // CONVERSIONS AFTER DONE
  // Once done is high the rings run in every conversion, with cal and cal_f
  // low. While converting is set both run freely at 2.00 and 1.90 ns, and no
  // edge may reach the registers behind the clock gates.
  always begin : conversion_slow
    wait (converting);
    fs_ring = ~fs_ring;
    #1.00;
  end

  always begin : conversion_fast
    wait (converting);
    ff = ~ff;
    #0.95;
  end

  always @(posedge dut.fs_clock) if (converting) gated_edges++;
  always @(posedge dut.ff_clock) if (converting) gated_edges++;

  // UNKNOWN OUTPUT MONITOR
  // Armed at the first clk_ref edge after rst_n is first asserted, then
  // checked at every edge until the end of the test.
  function automatic int unknown_bits();
    int total = 0;
    if ($isunknown(cal)) total++;
    if ($isunknown(cal_f)) total++;
    if ($isunknown(done)) total++;
    if ($isunknown(trim_err)) total++;
    for (int i = 0; i < 5; i++) if ($isunknown(trim[i])) total++;
    for (int i = 0; i < 5; i++) if ($isunknown(ratio[i])) total++;
    return total;
  endfunction

  task automatic note_unknown(input string where);
    int bits = unknown_bits();
    if (bits == 0) return;
    unknown_outputs += bits;
    unknown_events++;
    failures++;
    if (unknown_events <= UNKNOWN_LINES)
      $display("MISS unknown output at %0.3f ns (%s): cal %b, cal_f %b, done %b, trim %b, ratio %b, trim_err %b",
               $realtime, where, cal, cal_f, done, trim, ratio, trim_err);
  endtask

  always @(posedge clk_ref) begin
    if (monitor_on) note_unknown("clk_ref edge");
    if (monitor_armed) monitor_on = 1'b1;
  end

  always @(negedge rst_n) monitor_armed = 1'b1;

  // REFERENCE SEARCHES
  function automatic int nearest_code(input real ts16);
    int best = 0;
    for (int code = 1; code < 32; code++)
      if (magnitude(slow_period(ts16, code) - TARGET) < magnitude(slow_period(ts16, best) - TARGET))
        best = code;
    return best;
  endfunction

  // largest ratio code whose exact 8-beat count is at least N_BEAT, -1 if none
  function automatic int rule_ratio_code(input real ts16, input int code);
    int best = -1;
    for (int ratio_code = 0; ratio_code < 32; ratio_code++)
      if (8.0 * beat_ratio(ts16, code, ratio_code) >= N_BEAT) best = ratio_code;
    return best;
  endfunction

  function automatic int nearest_ratio_code(input real ts16, input int code);
    int best = 0;
    for (int ratio_code = 1; ratio_code < 32; ratio_code++)
      if (magnitude(beat_ratio(ts16, code, ratio_code) - RATIO_TARGET) <
          magnitude(beat_ratio(ts16, code, best) - RATIO_TARGET))
        best = ratio_code;
    return best;
  endfunction

  function automatic bit in_ratio_window(input real value);
    return value >= RATIO_LOW && value <= RATIO_HIGH;
  endfunction

  function automatic bit in_step_budget(input real value);
    return value >= STEP_MIN && value <= STEP_MAX;
  endfunction

  // SEQUENCE
  task automatic wait_done(output int cycles);
    cycles = 0;
    while (done !== 1'b1 && cycles < DONE_TIMEOUT) begin
      @(posedge clk_ref);
      cycles++;
      #1;
    end
  endtask

  task automatic reset_and_release(input real phase);
    @(posedge clk_ref);
    #3 rst_n = 1'b0;
    repeat (HOLD_CYCLES) @(posedge clk_ref);
    trial_ns.delete();
    trial_codes.delete();
    readings.delete();
    #(phase) rst_n = 1'b1;
  endtask

  // Both rings run as in conversions through the cycles after done. moved
  // is set if trim, ratio, trim_err, done, cal or cal_f moved, and leaked if
  // a ring edge passed a clock gate.
  task automatic watch_after_done(output bit moved, output bit leaked);
    logic [4:0] final_trim = trim;
    logic [4:0] final_ratio = ratio;
    logic final_error = trim_err;
    int edges_before = gated_edges;
    moved = 1'b0;
    converting = done === 1'b1;
    repeat (WATCH_CYCLES) begin
      @(posedge clk_ref);
      #1;
      if (trim !== final_trim || ratio !== final_ratio || trim_err !== final_error || done !== 1'b1 ||
          cal !== 1'b0 || cal_f !== 1'b0)
        moved = 1'b1;
    end
    converting = 1'b0;
    #2 fs_ring = 1'b0;
    ff = 1'b0;
    leaked = gated_edges != edges_before;
    if (leaked) leak_cases++;
  endtask

  // A first confirming count outside its window runs the step search twice.
  function automatic bit rerun_seen();
    return readings.size() >= 2 && (readings[1] < CONFIRM_LOW || readings[1] > CONFIRM_HIGH);
  endfunction

  function automatic int done_bound();
    return rerun_seen() ? RERUN_DONE_CYCLES : DONE_CYCLES;
  endfunction

  function automatic bit end_code(input logic [4:0] value);
    return value === 5'd0 || value === 5'd31;
  endfunction

  function automatic string trial_list();
    string text = "";
    foreach (trial_ns[i]) begin
      if (i > 0) text = {text, " + "};
      text = {text, $sformatf("%0.1f", trial_ns[i])};
    end
    if (text == "") text = "none";
    return text;
  endfunction

  function automatic string reading_list();
    string text = "";
    foreach (readings[i]) begin
      if (i > 0) text = {text, ", "};
      if (readings[i] > 255) text = {text, "timeout or wrap"};
      else text = {text, $sformatf("%0d", readings[i])};
    end
    if (text == "") text = "none";
    return text;
  endfunction

  // STEP CHECK
  // An in-reach search passes when its code is the rule code (the largest
  // code whose exact 8-beat count is at least N_BEAT) or a neighbour of it
  // whose ratio lies from RATIO_LOW to RATIO_HIGH; when that ratio window
  // holds wherever the rule code lies in it; and when Ts - Tf lies from
  // 97 to 103 ps wherever the rule code's step does. Beyond the reach the
  // code must be pinned at 0 or 31.
  task automatic check_step(input real ts16, input int code, inout string misses);
    int rule, nearest, final_code, expected_trials;
    real final_ratio, final_step, ts, search_ns;
    bit below, above;

    step_cases++;
    cases++;
    final_code = $isunknown(ratio) ? -1 : int'(ratio);
    rule = rule_ratio_code(ts16, code);
    nearest = nearest_ratio_code(ts16, code);
    below = rule < 0;
    above = beat_ratio(ts16, code, 31) > RATIO_HIGH;
    ts = slow_period(ts16, code);
    final_ratio = (final_code < 0) ? 0.0 : beat_ratio(ts16, code, final_code);
    final_step = (final_code < 0) ? 0.0 : ts / final_ratio;

    if (below || above) begin
      if (final_code != (below ? 0 : 31)) begin
        failures++;
        misses = {misses, $sformatf(" ratio code %0d beyond the reach, expected %0d;", final_code, below ? 0 : 31)};
      end
    end else if (final_code < 0) begin
      failures++;
      misses = {misses, " ratio code unknown;"};
    end else begin
      if (final_code != rule) other_ratio_code++;
      if (!(final_code == rule || ((final_code == rule - 1 || final_code == rule + 1) && in_ratio_window(final_ratio)))) begin
        failures++;
        misses = {misses, $sformatf(" ratio code %0d, rule code %0d;", final_code, rule)};
      end
      if (!in_ratio_window(beat_ratio(ts16, code, rule))) unchecked_ratios++;
      else if (!in_ratio_window(final_ratio)) begin
        failures++;
        misses = {misses, $sformatf(" Ts/(Ts - Tf) %0.3f outside %0.3f to %0.3f;", final_ratio, RATIO_LOW, RATIO_HIGH)};
      end
      if (!in_step_budget(ts / beat_ratio(ts16, code, rule))) unchecked_steps++;
      else if (!in_step_budget(final_step)) begin
        failures++;
        misses = {misses, $sformatf(" step %0.2f ps outside 97 to 103 ps;", 1000.0 * final_step)};
      end
      if (final_ratio > ARCHITECTURE_HIGH * RATIO_TARGET) above_architecture++;
    end

    // Each 8-beat count must read within one count of its exact value, or
    // of the nine-beat value in a trial with a lost beat. A timeout is
    // accepted only where the exact count lies above 206, the estimate's
    // threshold for code 31, since every such count ends alike. Two trials
    // are run, or four with the second trial's count outside its window,
    // and the third is at code 16.
    expected_trials = rerun_seen() ? 4 : 2;
    if (readings.size() != expected_trials || trial_codes.size() != expected_trials) begin
      failures++;
      misses = {misses, $sformatf(" %0d trials and %0d readings, expected %0d and %0d;",
                                  trial_codes.size(), readings.size(), expected_trials, expected_trials)};
    end else begin
      if (expected_trials == 4 && trial_codes[2] != 16) begin
        failures++;
        misses = {misses, $sformatf(" rerun at code %0d, expected 16;", trial_codes[2])};
      end
      foreach (readings[i]) begin
        real exact = (lost_trials[i + 1] ? 9.0 : 8.0) * beat_ratio(ts16, code, trial_codes[i]);
        if (readings[i] > 255) begin
          if (exact <= 206.0) begin
            failures++;
            misses = {misses, $sformatf(" trial %0d timed out with an exact count of %0.2f;", i + 1, exact)};
          end
        end else begin
          if (magnitude(readings[i] - exact) > worst_count_error) worst_count_error = magnitude(readings[i] - exact);
          if (magnitude(readings[i] - exact) >= 1.0) begin
            failures++;
            misses = {misses, $sformatf(" trial %0d counted %0d against an exact %0.2f;", i + 1, readings[i], exact)};
          end
        end
      end
    end

    search_ns = 0.0;
    foreach (trial_ns[i]) begin
      search_ns += trial_ns[i];
      if (trial_ns[i] > worst_trial_ns) worst_trial_ns = trial_ns[i];
      if (timing_set >= 0 && trial_ns[i] > set_trial_ns[timing_set]) set_trial_ns[timing_set] = trial_ns[i];
    end
    if (search_ns > worst_search_ns) begin
      worst_search_ns = search_ns;
      worst_search_case = cases;
    end
    if (timing_set >= 0 && search_ns > set_search_ns[timing_set]) set_search_ns[timing_set] = search_ns;
    if (timing_set >= 0 && fast_latency - ring_latency < -0.1) first_phase_ns[timing_set] = search_ns;

    $display("case %0d: step search, alpha %0.2f, ring mismatch %0.3f%%, fast latency %0.2f ns, bounce %0d, duty %0.2f/%0.2f, step at 16 %0.2f ps, counts %s, ratio code %0d (rule %0d, nearest %0d), Ts/(Ts - Tf) %0.3f (%0.2f%%), step %0.2f ps, both rings %s ns",
             cases, fast_alpha, fast_mismatch, fast_latency, bounce_enable, slow_duty, fast_duty,
             1000.0 * ts / beat_ratio(ts16, code, 16), reading_list(), final_code, rule, nearest,
             final_ratio, 100.0 * (final_ratio / RATIO_TARGET - 1.0), 1000.0 * final_step, trial_list());
    if (below || above)
      $display("case %0d: beyond the step trim's %s end, Ts/(Ts - Tf) %0.3f at code %0d",
               cases, below ? "low" : "high", beat_ratio(ts16, code, below ? 0 : 31), below ? 0 : 31);
  endtask

  // TRIM CASE
  // Every case runs both searches. With the fast ring off the step search
  // times out twice and must end at ratio code 31.
  task automatic run_case(input real ts16, input real latency, input bit fast_on);
    int nearest, cycles, code;
    real nearest_period, final_period, nearest_error, final_error, resolution;
    bit code_ok, period_checked, period_ok, time_ok, moved, leaked, error_expected;
    string misses = "";

    period_cases++;
    cases++;
    ring_ts16 = ts16;
    ring_latency = latency;
    ring_enable = 1'b1;
    fast_enable = fast_on;
    reset_and_release(5.0 + (cases * 7) % 11);
    wait_done(cycles);
    watch_after_done(moved, leaked);

    nearest = nearest_code(ts16);
    nearest_period = slow_period(ts16, nearest);
    nearest_error = (nearest_period - TARGET) / TARGET;
    code = $isunknown(trim) ? -1 : int'(trim);
    final_period = (code < 0) ? 0.0 : slow_period(ts16, code);
    final_error = (final_period - TARGET) / TARGET;

    // The window count resolves one slow period in (WINDOW - latency) / 2.00 ns,
    // about 160, so a code whose period is as near 2.00 ns as the nearest
    // code's, to within that resolution, is as near as any count can tell.
    resolution = TARGET / ((WINDOW - latency) / TARGET);
    code_ok = code == nearest || (code >= 0 &&
        magnitude(final_period - TARGET) <= magnitude(nearest_period - TARGET) + resolution);
    if (code_ok && code != nearest) other_code++;
    if (!code_ok) begin
      failures++;
      misses = {misses, $sformatf(" code %0d, expected %0d;", code, nearest)};
    end

    period_checked = magnitude(nearest_error) <= TOLERANCE;
    period_ok = code >= 0 && magnitude(final_error) <= TOLERANCE;
    if (!period_checked) unchecked_periods++;
    else if (!period_ok) begin
      failures++;
      misses = {misses, $sformatf(" period %0.4f ns, %0.2f%% from 2.00 ns;", final_period, 100.0 * final_error)};
    end

    time_ok = done === 1'b1 && cycles <= done_bound();
    if (!time_ok) begin
      failures++;
      if (done !== 1'b1) misses = {misses, $sformatf(" done not risen after %0d cycles;", cycles)};
      else misses = {misses, $sformatf(" done after %0d cycles, at most %0d;", cycles, done_bound())};
    end

    // trim_err is set exactly where a search ended on code 0 or 31 or the
    // fast ring was off, so a part inside the reach is never flagged.
    error_expected = end_code(trim) || end_code(ratio) || !fast_on;
    if (trim_err !== error_expected) begin
      failures++;
      misses = {misses, $sformatf(" trim_err %b, expected %b;", trim_err, error_expected)};
    end

    if (moved) begin
      failures++;
      misses = {misses, " trim, ratio, done, cal or cal_f moved after done;"};
    end

    if (leaked) begin
      failures++;
      misses = {misses, " ring edges passed the clock gates after done;"};
    end

    $display("case %0d: Ts16 %0.3f ns, latency %0.2f ns, code %0d (nearest %0d), period %0.4f ns (%0.2f%%), done after %0d cycles, trim_err %b",
             cases, ts16, latency, code, nearest, final_period, 100.0 * final_error, cycles, trim_err);
    if (!period_checked)
      $display("case %0d: period check not applicable, since beyond the trim's reach no code comes within 2.5%% of 2.00 ns (the nearest, %0d, gives %0.4f ns, %0.2f%%)",
               cases, nearest, nearest_period, 100.0 * nearest_error);

    if (fast_on && code >= 0) check_step(ts16, code, misses);
    else if (ratio !== 5'd31) begin
      failures++;
      misses = {misses, $sformatf(" ratio %b with the fast ring off, expected 11111;", ratio)};
    end

    if (misses != "") $display("MISS case %0d (Ts16 %0.3f ns, latency %0.2f ns):%s", cases, ts16, latency, misses);
  endtask

  // One step case: the period search from ts16 and the step search with the
  // given fast ring.
  task automatic run_step_case(input real ts16, input real latency, input real alpha,
                               input real mismatch, input real fast_offset, input bit bounce_on);
    fast_alpha = alpha;
    fast_mismatch = mismatch;
    fast_latency = latency + fast_offset;
    bounce_enable = bounce_on;
    run_case(ts16, latency, 1'b1);
    bounce_enable = 1'b0;
  endtask

  // ring mismatch that puts Ts/(Ts - Tf) at code 16 on the given ratio
  function automatic real mismatch_for(input real ratio16, input real alpha);
    real units = 33.5 + (16 + fraction_error[16]) / 32.0;
    return 100.0 * ((1.0 - 1.0 / ratio16) / (32.0 / units) ** alpha - 1.0);
  endfunction

  // ring mismatch that puts Ts/(Ts - Tf) on the given ratio at any ratio
  // code, past 31 too, with no fraction error
  function automatic real mismatch_at(input int ratio_code, input real ratio_value, input real alpha);
    real units = 33.5 + ratio_code / 32.0;
    return 100.0 * ((1.0 - 1.0 / ratio_value) / (32.0 / units) ** alpha - 1.0);
  endfunction

  // LOST BEAT AND FAULT CASES
  function automatic int lost_count();
    int total = 0;
    for (int i = 1; i <= 4; i++) if (lost_trials[i]) total++;
    return total;
  endfunction

  // A search inside the reach with one beat missed in each listed trial,
  // 100 ps at code 16. It must end as a clean search would, with trim_err low.
  task automatic run_lost_case(input bit first, input bit second, input bit third, input bit fourth,
                               input real slow_high, input real fast_high);
    int failures_before = failures;
    lost_trials = '{first, second, third, fourth};
    lost_beats = 0;
    slow_duty = slow_high;
    fast_duty = fast_high;
    run_step_case(2.000, 1.93, 0.85, mismatch_for(slow_period(2.000, nearest_code(2.000)) / 0.100, 0.85), -0.12, 1'b0);
    if (lost_beats != lost_count()) begin
      failures++;
      $display("MISS case %0d: %0d beats lost, expected %0d", cases, lost_beats, lost_count());
    end
    $display("case %0d: beats lost in trials %b%b%b%b, %0d trials, ratio code %0d, trim_err %b, %s",
             cases, first, second, third, fourth, trial_codes.size(), ratio, trim_err,
             failures == failures_before ? "right code, trim_err low" : "missed");
    lost_trials = '{1'b0, 1'b0, 1'b0, 1'b0};
    slow_duty = 0.5;
    fast_duty = 0.5;
  endtask

  // A part that the searches cannot trim, with 100 ps at code 16 where the
  // rings run. It must end within the time of both step searches with
  // trim_err set and nothing moving after done.
  task automatic run_fault_case(input string name, input bit slow_on, input bit fast_on,
                                input bit stuck_high, input bit stuck_low, input bit first,
                                input bit second, input bit third, input bit fourth);
    int cycles;
    bit moved, leaked;
    string misses = "";

    cases++;
    fault_cases++;
    ring_ts16 = 2.000;
    ring_latency = 1.93;
    ring_enable = slow_on;
    fast_enable = fast_on;
    fast_alpha = 0.85;
    fast_mismatch = mismatch_for(slow_period(2.000, nearest_code(2.000)) / 0.100, 0.85);
    fast_latency = 1.81;
    fs_stuck_high = stuck_high;
    fs_stuck_low = stuck_low;
    lost_trials = '{first, second, third, fourth};
    lost_beats = 0;
    reset_and_release(5.0 + (cases * 7) % 11);
    wait_done(cycles);
    watch_after_done(moved, leaked);

    if (done !== 1'b1 || cycles > RERUN_DONE_CYCLES) begin
      failures++;
      misses = {misses, $sformatf(" done %b after %0d cycles, at most %0d;", done, cycles, RERUN_DONE_CYCLES)};
    end
    if (trim_err !== 1'b1) begin
      failures++;
      misses = {misses, $sformatf(" trim_err %b, expected 1;", trim_err)};
    end
    if (moved) begin
      failures++;
      misses = {misses, " trim, ratio, trim_err, done, cal or cal_f moved after done;"};
    end
    if (leaked) begin
      failures++;
      misses = {misses, " ring edges passed the clock gates after done;"};
    end
    if (lost_beats != lost_count()) begin
      failures++;
      misses = {misses, $sformatf(" %0d beats lost, expected %0d;", lost_beats, lost_count())};
    end

    $display("case %0d: %s, trim %0d, ratio %0d, counts %s, done after %0d cycles, trim_err %b",
             cases, name, trim, ratio, reading_list(), cycles, trim_err);
    if (misses != "") $display("MISS case %0d (%s):%s", cases, name, misses);

    fs_stuck_high = 1'b0;
    fs_stuck_low = 1'b0;
    lost_trials = '{1'b0, 1'b0, 1'b0, 1'b0};
    fast_enable = 1'b0;
  endtask

  // RESET TEST
  function automatic bit at_reset_values();
    return cal === 1'b0 && cal_f === 1'b0 && done === 1'b0 && trim === 5'b10000 && ratio === 5'b10000 &&
        trim_err === 1'b0;
  endfunction

  task automatic check_reset_values(input string where);
    if (!at_reset_values()) begin
      failures++;
      $display("MISS reset test, %s: cal %b, cal_f %b, done %b, trim %b, ratio %b, trim_err %b, expected 0, 0, 0, 10000, 10000, 0",
               where, cal, cal_f, done, trim, ratio, trim_err);
    end
  endtask

  task automatic reset_test();
    int cycles;
    int wrong = 0;
    bit moved, leaked;

    // held from power-up with both rings idle
    ring_enable = 1'b0;
    fast_enable = 1'b0;
    repeat (HOLD_CYCLES) begin
      @(posedge clk_ref);
      #1;
      if (monitor_on && !at_reset_values()) begin
        if (wrong == 0)
          $display("MISS reset test, during reset with the rings idle: cal %b, cal_f %b, done %b, trim %b, ratio %b, trim_err %b at %0.3f ns, expected 0, 0, 0, 10000, 10000, 0",
                   cal, cal_f, done, trim, ratio, trim_err, $realtime);
        wrong++;
      end
    end
    if (wrong > 0) begin
      failures++;
      $display("MISS reset test, during reset with the rings idle: outputs off their reset values at %0d clk_ref edges", wrong);
    end

    // released with both rings idle, so every count is 0 and every period
    // bit is kept, and all four step trials time out
    #5 rst_n = 1'b1;
    wait_done(cycles);
    watch_after_done(moved, leaked);
    if (done !== 1'b1 || cycles > RERUN_DONE_CYCLES || trim !== 5'b11111 || ratio !== 5'b11111 || trim_err !== 1'b1) begin
      failures++;
      $display("MISS reset test, rings idle after reset: done %b after %0d cycles, trim %b, ratio %b, trim_err %b, expected 11111, 11111 and 1 within %0d cycles",
               done, cycles, trim, ratio, trim_err, RERUN_DONE_CYCLES);
    end
    if (moved) begin
      failures++;
      $display("MISS reset test, rings idle after reset: trim, ratio, done, cal or cal_f moved after done");
    end
    if (leaked) begin
      failures++;
      $display("MISS reset test, rings idle after reset: ring edges passed the clock gates after done");
    end
    $display("reset test: done after %0d cycles with both rings idle (at most %0d)", cycles, RERUN_DONE_CYCLES);

    // asserted while the ring runs in the third trial
    ring_ts16 = 2.0;
    ring_latency = 1.93;
    ring_enable = 1'b1;
    reset_and_release(7.0);
    repeat (2 * 50 + 40) @(posedge clk_ref);
    #7.3;
    if (cal !== 1'b1) begin
      failures++;
      $display("MISS reset test: cal %b in the third trial's window, expected 1", cal);
    end
    rst_n = 1'b0;
    #1;
    note_unknown("reset during a trial");
    check_reset_values("reset during a trial");
    repeat (10) @(posedge clk_ref);
    #1;
    check_reset_values("reset held after a trial");
    if (fs !== 1'b0) begin
      failures++;
      $display("MISS reset test: fs %b with the ring stopped by reset, expected 0", fs);
    end

    // asserted while both rings run in the first step trial
    fast_enable = 1'b1;
    fast_alpha = 0.85;
    fast_mismatch = 0.0;
    fast_latency = 1.81;
    reset_and_release(3.0);
    fork : wait_fast
      @(posedge cal_f);
      begin
        repeat (DONE_TIMEOUT) @(posedge clk_ref);
      end
    join_any
    disable wait_fast;
    #100.3;
    if (cal !== 1'b1 || cal_f !== 1'b1) begin
      failures++;
      $display("MISS reset test: cal %b, cal_f %b 100 ns into the first step trial, expected 1 and 1", cal, cal_f);
    end
    rst_n = 1'b0;
    #1;
    note_unknown("reset during a step trial");
    check_reset_values("reset during a step trial");
    repeat (10) @(posedge clk_ref);
    #1;
    check_reset_values("reset held after a step trial");
    if (fs !== 1'b0 || ff !== 1'b0) begin
      failures++;
      $display("MISS reset test: fs %b, ff %b with both rings stopped by reset, expected 0 and 0", fs, ff);
    end
    fast_enable = 1'b0;
  endtask

  // CASES
  initial begin
    #1 rst_n = 1'b0;
    reset_test();

    // PERIOD SEARCH, fast ring off
    // named
    run_case(2.000, 1.93, 1'b0);
    run_case(2.055, 1.93, 1'b0);
    run_case(1.387, 1.93, 1'b0);
    run_case(2.000, 1.89, 1'b0);
    run_case(2.000, 2.13, 1'b0);

    // sweep across the reach, 1.256 to 2.658 ns with this step table
    for (int i = 0; i < 28; i++) run_case(1.27 + 0.05 * i, latencies[i % 3], 1'b0);

    // beyond each end
    run_case(1.100, 1.93, 1'b0);
    run_case(1.200, 2.13, 1'b0);
    run_case(1.240, 1.89, 1'b0);
    run_case(2.680, 1.93, 1'b0);
    run_case(2.800, 1.89, 1'b0);
    run_case(3.000, 2.13, 1'b0);

    // STEP SEARCH
    // sweep across the reach: exponent 0.80, 0.85 and 0.90 in turn and the
    // ring mismatch from -1.1% to +1.09%, which puts the step at code 16
    // from 124 to 75 ps and the rule code from 0 to 31
    for (int i = 0; i < 36; i++)
      run_step_case(1.85 + 0.075 * (i % 5), latencies[i % 3], 0.80 + 0.05 * (i % 3),
                    -1.10 + 0.0625 * i, -0.12 + 0.07 * (i % 5), i % 2);

    // beyond each end, one of them with a step too small for 8 beats in the timeout
    run_step_case(2.000, 1.93, 0.90, -1.60, -0.12, 1'b0);
    run_step_case(2.000, 1.93, 0.85, -1.50, -0.12, 1'b1);
    run_step_case(2.000, 1.93, 0.85, 1.50, -0.12, 1'b0);
    run_step_case(2.000, 1.93, 0.80, 1.60, -0.12, 1'b1);

    // run time: steps of 90, 100 and 110 ps at code 16, the fast ring
    // launched at ten phases across one slow period, the first with its
    // first edge 0.12 ns ahead of the slow ring's as on the drawn core
    for (int j = 0; j < 3; j++) begin
      timing_set = j;
      for (int i = 0; i < 10; i++)
        run_step_case(2.000, 1.93, 0.85, mismatch_for(slow_period(2.000, nearest_code(2.000)) / (0.090 + 0.010 * j), 0.85),
                      -0.12 + 0.2 * i, i % 2);
    end
    timing_set = -1;

    // ring outputs high for most of each period, fs for 80% and ff for 83%
    // at the logic's threshold (the drawn core gives 41 to 43%): steps of
    // 85 to 118 ps at code 16 over twelve launch phases.
    // The sampler bounce is left out here, because its second change eats
    // two of the four low samples of a beat.
    slow_duty = 0.80;
    fast_duty = 0.83;
    for (int i = 0; i < 12; i++)
      run_step_case(2.000, latencies[i % 3], 0.85, mismatch_for(slow_period(2.000, nearest_code(2.000)) / (0.085 + 0.003 * i), 0.85),
                    -0.12 + 0.17 * i, 1'b0);
    slow_duty = 0.5;
    fast_duty = 0.5;

    // RECOVERY
    // One beat missed in the first, the second, or the second and the
    // rerun's trial at code 16, where the lower count at code 16 is right.
    // The last with fs high for 80% and ff for 83% of a period.
    run_lost_case(1'b1, 1'b0, 1'b0, 1'b0, 0.5, 0.5);
    run_lost_case(1'b0, 1'b1, 1'b0, 1'b0, 0.5, 0.5);
    run_lost_case(1'b0, 1'b1, 1'b1, 1'b0, 0.5, 0.5);
    run_lost_case(1'b1, 1'b0, 1'b0, 1'b0, 0.80, 0.83);

    // TRIM ERROR
    // A miss in the rerun after a miss in the first trial cannot be
    // recovered and must be flagged.
    run_fault_case("beats lost in the first and the rerun's trial at code 16", 1'b1, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0);
    run_fault_case("beats lost in the first and the rerun's confirming trial", 1'b1, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1);
    run_fault_case("beats lost in both confirming trials", 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1);
    run_fault_case("dead slow ring", 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
    run_fault_case("dead fast ring", 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
    run_fault_case("fs stuck high", 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
    run_fault_case("fs stuck low", 1'b1, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0);

    // beyond the reach: a slow ring that needs trim code 33 and a step that
    // needs ratio code 34, where run_case expects code 31 and trim_err set
    run_step_case(2.000 / ((22.0 + 16.0) / (22.0 + 33.0)) ** 0.85, 1.93, 0.85, mismatch_for(20.0, 0.85), -0.12, 1'b0);
    run_step_case(2.000, 1.93, 0.85, mismatch_at(34, 20.0, 0.85), -0.12, 1'b0);

    repeat (2) @(posedge clk_ref);
    $display("%0d period searches, %0d step searches and %0d faulty parts checked", period_cases, step_cases, fault_cases);
    $display("%0d cases lie so far beyond the trim's reach that the period check does not apply", unchecked_periods);
    $display("%0d cases ended on a code other than the nearest, as near 2.00 ns to within one count", other_code);
    $display("%0d step searches ended on a neighbour of the rule code inside the ratio window", other_ratio_code);
    $display("%0d step searches had a rule code outside the ratio window, %0d outside the step budget", unchecked_ratios, unchecked_steps);
    $display("%0d step searches ended above +0.9%% of a ratio of 20", above_architecture);
    $display("%0d sampler bounces applied", bounces);
    $display("8-beat counts read at most %0.2f counts from their exact values", worst_count_error);
    $display("%0d ring edges passed the clock gates after done, in %0d cases", gated_edges, leak_cases);
    $display("both rings ran at most %0.1f ns in one trial and %0.1f ns in one search (case %0d)",
             worst_trial_ns, worst_search_ns, worst_search_case);
    for (int j = 0; j < 3; j++)
      $display("step of %0d ps at code 16: both rings at most %0.1f ns in one trial and %0.1f ns in one search over ten launch phases, %0.1f ns with the fast edge 0.12 ns ahead",
               90 + 10 * j, set_trial_ns[j], set_search_ns[j], first_phase_ns[j]);
    if (unknown_events > UNKNOWN_LINES) $display("%0d more unknown output events not listed", unknown_events - UNKNOWN_LINES);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin : watchdog
    #5ms;
    $fatal(1, "trim_tb did not finish within 5 ms of simulated time");
  end

endmodule
