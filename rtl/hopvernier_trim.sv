// Start-up trim of the slow-ring period and of the vernier step by two searches.
`timescale 1ns / 1ps

module hopvernier_trim #(
    parameter int N_KEEP = 161,  // period bit kept while the window count is at most this
    parameter int N_BEAT = 159,  // ratio code kept while the 8-beat count is at least this
    parameter int STEP_TIMEOUT = 25  // clk_ref cycles of both rings before a trial is given up
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fs,
    input  logic       ff,
    output logic       cal,
    output logic       cal_f,
    output logic       done,
    output logic [4:0] trim,
    output logic [4:0] ratio,
    output logic       trim_err
);

  // TRIAL TIMING, in clk_ref cycles from the start of a trial
  localparam int SETTLE = 32;
  localparam int WINDOW = 16;
  localparam int READ = 2;
  localparam int LAST = SETTLE + WINDOW + READ - 1;
  localparam int STEP_READ = 3;

  // CONFIRMING WINDOW
  // A confirming count from N_BEAT - 2 to N_BEAT + 4 is at most one code
  // from its estimate. Outside it the estimate was further off, most often
  // from a beat that the sampler missed, so the search runs again.
  localparam int CONFIRM_LOW = N_BEAT - 2;
  localparam int CONFIRM_HIGH = N_BEAT + 4;

  // STEP ESTIMATE
  // The count is 8 Ts/(Ts - Tf), so the step, not the count, moves in
  // proportion to the ratio code. The estimate is the largest code whose
  // count, predicted from the count C at code 16 along 1/C with the design
  // slope of 2.4 counts a code at N_BEAT, is still at least N_BEAT. That is
  // clamp(16 + floor(5 N_BEAT (C - N_BEAT) / (12 C)), 0, 31), built here as
  // the thresholds C >= N_BEAT^2 / (N_BEAT - 2.4 (code - 16)) in integers.
  function automatic int keep_threshold(input int code);
    int denominator = 5 * N_BEAT - 12 * (code - 16);
    return (5 * N_BEAT * N_BEAT + denominator - 1) / denominator;
  endfunction

  logic [1:0] reset_sync;
  logic       run;
  logic [5:0] step;
  logic [2:0] bit_index;
  logic       count_clear;
  logic [7:0] count;
  logic       overflow;
  logic       trimmed;

  logic       slow_on;
  logic       fast_on;
  logic       beat_clear;
  logic       confirming;
  logic       rerun;
  logic [8:0] first_reading;
  logic [8:0] basis;
  logic       off_window;
  logic       timed_out;
  logic       stepping;
  logic [5:0] beat_timer;
  logic [1:0] finished_sync;
  logic [8:0] reading;
  logic [31:1] keeps;
  logic [4:0] estimate;
  logic [4:0] decision;

  logic [1:0] sample;
  logic       sample_n;
  logic       previous;
  logic       previous_n;
  logic       rise;
  logic       fall;
  logic       still;
  logic       up;
  logic [2:1] steady;
  logic       fresh;
  logic       held;
  logic       beat_n;
  logic       beat;
  logic       first;
  logic       last_n;
  logic [3:0] beats;
  logic       armed;
  logic       started;
  logic       finished;
  logic       cycles_rest;
  logic [7:0] cycles;
  logic       cycles_overflow;
  logic       tail_rest;
  logic [3:0] tail;

  logic       searching;
  logic       fs_clock;
  logic       ff_clock;

  // RESET RELEASE
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign run = reset_sync[1] && !done;

  // PERIOD SEARCH SEQUENCER
  // count_clear comes straight from a flip-flop, because it is an
  // asynchronous clear and may not glitch.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      step        <= '0;
      bit_index   <= 3'd4;
      trim        <= 5'b10000;
      count_clear <= 1'b1;
      trimmed     <= 1'b0;
    end else if (run && !trimmed) begin
      step <= (step == LAST) ? '0 : step + 1'b1;

      if (step == SETTLE - 2) count_clear <= 1'b0;

      // decide two cycles after cal falls, once the ring has stopped
      if (step == LAST) begin
        count_clear <= 1'b1;
        if (overflow || count > N_KEEP) trim[bit_index] <= 1'b0;
        if (bit_index == 3'd0) begin
          trimmed <= 1'b1;
        end else begin
          trim[bit_index-1] <= 1'b1;
          bit_index <= bit_index - 1'b1;
        end
      end
    end

  // RING ENABLES
  // cal and cal_f start the rings, so neither may glitch. Each is a
  // flip-flop ANDed with finished, which stops both rings at the ninth beat
  // without waiting for clk_ref. finished rises only while both flip-flops
  // are high and is cleared only while both are low, so no input of either
  // gate ever moves against the other.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      slow_on <= 1'b0;
      fast_on <= 1'b0;
    end else if (run && !trimmed) begin
      if (step == SETTLE - 1) slow_on <= 1'b1;
      if (step == SETTLE + WINDOW - 1) slow_on <= 1'b0;
    end else if (run) begin
      if (!stepping && beat_timer == SETTLE - 1) begin
        slow_on <= 1'b1;
        fast_on <= 1'b1;
      end
      if (stepping && (finished_sync[1] || beat_timer == STEP_TIMEOUT - 1)) begin
        slow_on <= 1'b0;
        fast_on <= 1'b0;
      end
    end

  assign cal   = slow_on && !finished;
  assign cal_f = fast_on && !finished;

  // STEP SEARCH SEQUENCER
  // One trial at code 16 gives the estimate and one at the estimate confirms
  // it. A confirming count outside its window runs both trials once more.
  // Each trial settles for SETTLE cycles, runs both rings until the ninth
  // beat or for STEP_TIMEOUT cycles, and is read STEP_READ cycles after the
  // rings stop, once finished has passed its synchroniser. trim_err is set
  // by a timeout, by a second confirming count outside the window, and by
  // either search ending on code 0 or 31, beyond the codes a part needs.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      beat_timer <= '0;
      stepping   <= 1'b0;
      confirming <= 1'b0;
      beat_clear <= 1'b1;
      ratio      <= 5'b10000;
      done       <= 1'b0;
      rerun      <= 1'b0;
      trim_err   <= 1'b0;
      first_reading <= '0;
    end else if (run && trimmed) begin
      beat_timer <= beat_timer + 1'b1;

      if (trim == 5'd0 || trim == 5'd31) trim_err <= 1'b1;

      if (!stepping) begin
        if (beat_timer == SETTLE - 2) beat_clear <= 1'b0;
        if (beat_timer == SETTLE - 1) begin
          beat_timer <= '0;
          stepping   <= 1'b1;
        end
      end else if (slow_on) begin
        if (finished_sync[1] || beat_timer == STEP_TIMEOUT - 1) beat_timer <= '0;
      end else if (beat_timer == STEP_READ - 1) begin
        beat_timer <= '0;
        stepping   <= 1'b0;
        beat_clear <= 1'b1;
        if (timed_out) trim_err <= 1'b1;
        if (!confirming) begin
          ratio      <= estimate;
          confirming <= 1'b1;
          if (!rerun) first_reading <= reading;
        end else if (off_window && !rerun) begin
          ratio      <= 5'b10000;
          confirming <= 1'b0;
          rerun      <= 1'b1;
        end else begin
          ratio <= decision;
          done  <= 1'b1;
          if (off_window || decision == 5'd0 || decision == 5'd31) trim_err <= 1'b1;
        end
      end
    end

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) finished_sync <= 2'b00;
    else finished_sync <= {finished_sync[0], finished};

  // STEP DECISIONS
  // A trial that timed out had a dead fast ring or a step too small for 8
  // beats to fit, so like a wrapped count it reads as the largest count and
  // moves the ratio code up.
  assign timed_out = !finished_sync[1];
  assign reading = (cycles_overflow || timed_out) ? 9'h1ff : {1'b0, cycles - 8'(tail)};
  assign off_window = reading < CONFIRM_LOW || reading > CONFIRM_HIGH;

  // A missed beat only ever lengthens a count, so the rerun at code 16
  // estimates from the lower of its own count and the first one. A miss in
  // either trial at code 16 then leaves the estimate right.
  assign basis = (rerun && first_reading < reading) ? first_reading : reading;

  for (genvar code = 1; code < 32; code++) begin : g_keep
    localparam int THRESHOLD = keep_threshold(code);
    assign keeps[code] = basis >= THRESHOLD;
  end

  always_comb begin
    estimate = 5'd0;
    for (int code = 1; code < 32; code++) if (keeps[code]) estimate = 5'(code);
  end

  always_comb begin
    decision = ratio;
    if (reading < N_BEAT) begin
      if (ratio != 5'd0) decision = ratio - 1'b1;
    end else if (reading >= N_BEAT + 3) begin
      if (ratio != 5'd31) decision = ratio + 1'b1;
    end
  end

  // RING CLOCK GATES
  // The rings run in every conversion after done, so fs and ff reach the
  // registers only through a kit clock gate each, open until done. A gate
  // takes its enable while its clock is low and passes whole pulses only,
  // and done changes only while both rings are stopped. The beat sampler
  // reads the gated fs too, so that after done each ring output drives one
  // gate pin and nothing else.
  assign searching = !done;

  sky130_fd_sc_hd__dlclkp_1 fs_gate (.CLK(fs), .GATE(searching), .GCLK(fs_clock));
  sky130_fd_sc_hd__dlclkp_1 ff_gate (.CLK(ff), .GATE(searching), .GCLK(ff_clock));

  // PERIOD COUNTER
  // Only the first stage runs at the ring rate. Each later stage is clocked
  // by the falling edge of the stage below, and the whole count is stable
  // long before it is read.
  always_ff @(posedge fs_clock or posedge count_clear)
    if (count_clear) count[0] <= 1'b0;
    else count[0] <= ~count[0];

  for (genvar i = 1; i < 8; i++) begin : g_ripple
    always_ff @(negedge count[i-1] or posedge count_clear)
      if (count_clear) count[i] <= 1'b0;
      else count[i] <= ~count[i];
  end

  // A ring too fast for the trim's reach fills the window with more than 255
  // edges. The count then wraps to a small value, so the wrap is kept as a
  // sticky bit and read as a ring too fast.
  always_ff @(negedge count[7] or posedge count_clear)
    if (count_clear) overflow <= 1'b0;
    else overflow <= 1'b1;

  // BEAT SAMPLER
  // fs is sampled on ff through two flip-flops, in both polarities. A rise
  // of the sample is a beat only when the three samples before it were
  // equal, and every change, taken or not, breaks the steady run. A
  // sampler that resolves late near coincidence therefore adds no beat,
  // neither where the fast edge passes the falling edge of fs nor where it
  // passes the rising one. A cleared steady flag reads as a change, so the
  // launch of the rings is never taken as a beat. Three samples are asked
  // for, which still holds with four low samples a beat (trim_tb runs fs
  // high for 80% of a period). At ff_hot fs is high for 41% of a period at
  // the logic's threshold, about twelve low samples in a beat of 100 ps.
  //
  // Every path here runs at the ring rate, where a flip-flop leaves room
  // for about one inverting gate at the slow corner, so the logic is
  // spread over a pipeline of that depth. It delays the first and the
  // ninth beat alike and leaves the count unchanged.
  always_ff @(posedge ff_clock or posedge beat_clear)
    if (beat_clear) begin
      sample     <= 2'b00;
      sample_n   <= 1'b0;
      previous   <= 1'b0;
      previous_n <= 1'b0;
      rise       <= 1'b0;
      fall       <= 1'b0;
      still      <= 1'b0;
      up         <= 1'b0;
      steady     <= '0;
      beat_n     <= 1'b0;
      first      <= 1'b0;
      last_n     <= 1'b0;
    end else begin
      sample     <= {sample[0], fs_clock};
      sample_n   <= !sample[0];
      previous   <= sample[1];
      previous_n <= sample_n;
      rise       <= !(sample_n || previous);
      fall       <= !(sample[1] || previous_n);
      still      <= !(rise || fall);
      up         <= rise;
      steady     <= {steady[1], still};
      beat_n     <= !(up && steady[1] && steady[2]);
      first      <= beat;
      last_n     <= !(beat && armed);
    end

  // beat_n and last_n clear to 0, their active level, because a preset
  // flip-flop is too slow at the ring rate. fresh holds beat and finished
  // clear over the first ff edge, until both have their computed values.
  always_ff @(posedge ff_clock or posedge beat_clear)
    if (beat_clear) fresh <= 1'b1;
    else fresh <= 1'b0;

  assign held = beat_clear || fresh;

  always_ff @(posedge ff_clock or posedge held)
    if (held) beat <= 1'b0;
    else beat <= !beat_n;

  // BEAT COUNTER
  // A ripple counter clocked by the delayed beat pulse. It only arms the
  // ninth beat, a whole beat ahead, so its settling never meets a beat.
  always_ff @(posedge first or posedge beat_clear)
    if (beat_clear) beats[0] <= 1'b0;
    else beats[0] <= ~beats[0];

  for (genvar i = 1; i < 4; i++) begin : g_beats
    always_ff @(negedge beats[i-1] or posedge beat_clear)
      if (beat_clear) beats[i] <= 1'b0;
      else beats[i] <= ~beats[i];
  end

  always_ff @(posedge ff_clock or posedge beat_clear)
    if (beat_clear) armed <= 1'b0;
    else armed <= beats == 4'd8;

  // START AND END
  // started and finished only ever rise on ff, and fall only with the
  // clear. finished also stops both rings.
  always_ff @(posedge ff_clock or posedge beat_clear)
    if (beat_clear) started <= 1'b0;
    else started <= started || first;

  always_ff @(posedge ff_clock or posedge held)
    if (held) finished <= 1'b0;
    else finished <= finished || !last_n;

  // CYCLE AND TAIL COUNTERS
  // Ripple counters like the period counter. The cycle counter is held
  // clear until the first beat and the tail counter until the ninth, and
  // both stop with the fast ring, so their difference holds exactly the ff
  // edges from the first beat to the ninth. Holding the first stage in
  // clear keeps its ring-rate path to a single inverter. Neither clear can
  // glitch, because started and finished rise only while beat_clear is low
  // and fall only after it has risen.
  assign cycles_rest = beat_clear || !started;
  assign tail_rest   = beat_clear || !finished;

  always_ff @(posedge ff_clock or posedge cycles_rest)
    if (cycles_rest) cycles[0] <= 1'b0;
    else cycles[0] <= ~cycles[0];

  for (genvar i = 1; i < 8; i++) begin : g_cycles
    always_ff @(negedge cycles[i-1] or posedge beat_clear)
      if (beat_clear) cycles[i] <= 1'b0;
      else cycles[i] <= ~cycles[i];
  end

  always_ff @(negedge cycles[7] or posedge beat_clear)
    if (beat_clear) cycles_overflow <= 1'b0;
    else cycles_overflow <= 1'b1;

  always_ff @(posedge ff_clock or posedge tail_rest)
    if (tail_rest) tail[0] <= 1'b0;
    else tail[0] <= ~tail[0];

  for (genvar i = 1; i < 4; i++) begin : g_tail
    always_ff @(negedge tail[i-1] or posedge beat_clear)
      if (beat_clear) tail[i] <= 1'b0;
      else tail[i] <= ~tail[i];
  end

endmodule
