// Self-checking testbench of the start-up trim around a model of the slow ring.
`timescale 1ns / 1fs

module trim_tb;

  // LIMITS AND TIMING
  localparam real TARGET = 2.00;  // trimmed period, ns
  localparam real TOLERANCE = 0.025;
  localparam real WINDOW = 320.0;  // count window, 16 clk_ref cycles, ns
  localparam int DONE_CYCLES = 5 * 50 + 2;  // five trials and the reset synchroniser
  localparam int DONE_TIMEOUT = 400;
  localparam int HOLD_CYCLES = 100;  // reset held 2 us after the supply is stable
  localparam int WATCH_CYCLES = 100;
  localparam int UNKNOWN_LINES = 10;

  // Step error of each code in percent, fixed so that the code steps differ
  // from the ideal law. The widest step is at the carry from 15 to 16.
  real step_error[32] = '{
      0.10, -0.20, 0.25, -0.05, 0.15, -0.30, 0.05, 0.20,
      -0.15, 0.30, -0.10, 0.00, 0.20, -0.25, 0.10, 0.30,
      -0.30, 0.05, -0.20, 0.15, -0.05, 0.25, -0.15, 0.10,
      -0.25, 0.20, 0.00, -0.10, 0.30, -0.20, 0.05, -0.15
  };

  logic clk_ref = 1'b0;
  logic rst_n;
  logic fs;
  logic cal;
  logic done;
  logic [4:0] trim;

  real latencies[3] = '{1.93, 1.89, 2.13};  // typical, fastest and slowest corner, ns

  real ring_ts16 = 2.0;  // slow period at code 16 before trim, ns
  real ring_latency = 1.93;  // cal rising to the first fs rising edge, ns
  bit ring_enable = 1'b0;

  int failures = 0;
  int cases = 0;
  int unknown_outputs = 0;
  int unknown_events = 0;
  int unchecked_periods = 0;
  int other_code = 0;
  bit monitor_armed = 1'b0;
  bit monitor_on = 1'b0;

  hopvernier_trim dut (
      .clk_ref(clk_ref),
      .rst_n(rst_n),
      .fs(fs),
      .cal(cal),
      .done(done),
      .trim(trim)
  );

  always #10 clk_ref = ~clk_ref;

  // RING MODEL
  // DAC current Iu (22 + code), tail-fed ring period as I^-0.85
  function automatic real slow_period(input real ts16, input int code);
    return ts16 * ((22.0 + 16.0) / (22.0 + code)) ** 0.85 * (1.0 + step_error[code] / 100.0);
  endfunction

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // Edge times are kept as exact reals and each delay is taken from the
  // current time, so rounding to the time step does not accumulate.
  initial begin : slow_ring
    real next_edge;
    logic level;
    fs = 1'b0;
    forever begin
      @(posedge cal);
      if (!ring_enable) continue;
      next_edge = $realtime + ring_latency;
      level = 1'b1;
      forever begin
        #(next_edge - $realtime);
        if (cal !== 1'b1) break;
        if ($isunknown(trim)) begin  // unknown trim, unknown ring
          fs = 1'bx;
          next_edge = next_edge + 1.0;
        end else begin
          fs = level;
          next_edge = next_edge + slow_period(ring_ts16, trim) / 2.0;
        end
        level = ~level;
      end
      fs = 1'b0;
    end
  end

  always @(negedge cal) fs = 1'b0;

  // UNKNOWN OUTPUT MONITOR
  // Armed at the first clk_ref edge after rst_n is first asserted, then
  // checked at every edge until the end of the test.
  function automatic int unknown_bits();
    int total = 0;
    if ($isunknown(cal)) total++;
    if ($isunknown(done)) total++;
    for (int i = 0; i < 5; i++) if ($isunknown(trim[i])) total++;
    return total;
  endfunction

  task automatic note_unknown(input string where);
    int bits = unknown_bits();
    if (bits == 0) return;
    unknown_outputs += bits;
    unknown_events++;
    failures++;
    if (unknown_events <= UNKNOWN_LINES)
      $display("MISS unknown output at %0.3f ns (%s): cal %b, done %b, trim %b",
               $realtime, where, cal, done, trim);
  endtask

  always @(posedge clk_ref) begin
    if (monitor_on) note_unknown("clk_ref edge");
    if (monitor_armed) monitor_on = 1'b1;
  end

  always @(negedge rst_n) monitor_armed = 1'b1;

  // REFERENCE SEARCH
  function automatic int nearest_code(input real ts16);
    int best = 0;
    for (int code = 1; code < 32; code++)
      if (magnitude(slow_period(ts16, code) - TARGET) < magnitude(slow_period(ts16, best) - TARGET))
        best = code;
    return best;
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
    #(phase) rst_n = 1'b1;
  endtask

  // Returns 1 if trim, done or cal moved in the cycles after done.
  task automatic watch_after_done(output bit moved);
    logic [4:0] final_trim = trim;
    moved = 1'b0;
    repeat (WATCH_CYCLES) begin
      @(posedge clk_ref);
      #1;
      if (trim !== final_trim || done !== 1'b1 || cal !== 1'b0) moved = 1'b1;
    end
  endtask

  // TRIM CASE
  task automatic run_case(input real ts16, input real latency);
    int nearest, cycles, code;
    real nearest_period, final_period, nearest_error, final_error, resolution;
    bit code_ok, period_checked, period_ok, time_ok, moved;
    string misses = "";

    cases++;
    ring_ts16 = ts16;
    ring_latency = latency;
    ring_enable = 1'b1;
    reset_and_release(5.0 + (cases * 7) % 11);
    wait_done(cycles);
    watch_after_done(moved);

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

    time_ok = done === 1'b1 && cycles <= DONE_CYCLES;
    if (!time_ok) begin
      failures++;
      if (done !== 1'b1) misses = {misses, $sformatf(" done not risen after %0d cycles;", cycles)};
      else misses = {misses, $sformatf(" done after %0d cycles, at most %0d;", cycles, DONE_CYCLES)};
    end

    if (moved) begin
      failures++;
      misses = {misses, " trim, done or cal moved after done;"};
    end

    $display("case %0d: Ts16 %0.3f ns, latency %0.2f ns, code %0d (nearest %0d), period %0.4f ns (%0.2f%%), done after %0d cycles",
             cases, ts16, latency, code, nearest, final_period, 100.0 * final_error, cycles);
    if (!period_checked)
      $display("case %0d: period check not applicable, since beyond the trim's reach no code comes within 2.5%% of 2.00 ns (the nearest, %0d, gives %0.4f ns, %0.2f%%)",
               cases, nearest, nearest_period, 100.0 * nearest_error);
    if (misses != "") $display("MISS case %0d (Ts16 %0.3f ns, latency %0.2f ns):%s", cases, ts16, latency, misses);
  endtask

  // RESET TEST
  function automatic bit at_reset_values();
    return cal === 1'b0 && done === 1'b0 && trim === 5'b10000;
  endfunction

  task automatic check_reset_values(input string where);
    if (!at_reset_values()) begin
      failures++;
      $display("MISS reset test, %s: cal %b, done %b, trim %b, expected 0, 0, 10000",
               where, cal, done, trim);
    end
  endtask

  task automatic reset_test();
    int cycles;
    int wrong = 0;
    bit moved;

    // held from power-up with fs idle
    ring_enable = 1'b0;
    repeat (HOLD_CYCLES) begin
      @(posedge clk_ref);
      #1;
      if (monitor_on && !at_reset_values()) begin
        if (wrong == 0)
          $display("MISS reset test, during reset with fs idle: cal %b, done %b, trim %b at %0.3f ns, expected 0, 0, 10000",
                   cal, done, trim, $realtime);
        wrong++;
      end
    end
    if (wrong > 0) begin
      failures++;
      $display("MISS reset test, during reset with fs idle: outputs off their reset values at %0d clk_ref edges", wrong);
    end

    // released with fs idle, so every count is 0 and every bit is kept
    #5 rst_n = 1'b1;
    wait_done(cycles);
    watch_after_done(moved);
    if (done !== 1'b1 || cycles > DONE_CYCLES || trim !== 5'b11111) begin
      failures++;
      $display("MISS reset test, fs idle after reset: done %b after %0d cycles, trim %b, expected 11111 within %0d cycles",
               done, cycles, trim, DONE_CYCLES);
    end
    if (moved) begin
      failures++;
      $display("MISS reset test, fs idle after reset: trim, done or cal moved after done");
    end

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
  endtask

  // CASES
  initial begin
    #1 rst_n = 1'b0;
    reset_test();

    // named
    run_case(2.000, 1.93);
    run_case(2.055, 1.93);
    run_case(1.387, 1.93);
    run_case(2.000, 1.89);
    run_case(2.000, 2.13);

    // sweep across the reach, 1.256 to 2.658 ns with this step table
    for (int i = 0; i < 28; i++) run_case(1.27 + 0.05 * i, latencies[i % 3]);

    // beyond each end
    run_case(1.100, 1.93);
    run_case(1.200, 2.13);
    run_case(1.240, 1.89);
    run_case(2.680, 1.93);
    run_case(2.800, 1.89);
    run_case(3.000, 2.13);

    repeat (2) @(posedge clk_ref);
    $display("%0d cases lie so far beyond the trim's reach that the period check does not apply", unchecked_periods);
    $display("%0d cases ended on a code other than the nearest, as near 2.00 ns to within one count", other_code);
    if (unknown_events > UNKNOWN_LINES) $display("%0d more unknown output events not listed", unknown_events - UNKNOWN_LINES);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin : watchdog
    #1ms;
    $fatal(1, "trim_tb did not finish within 1 ms of simulated time");
  end

endmodule
