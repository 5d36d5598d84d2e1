// Start-up trim of the slow-ring period by a successive-approximation search.
`timescale 1ns / 1ps

module hopvernier_trim #(
    parameter int N_KEEP = 161  // kept while the window count is at most this
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fs,
    output logic       cal,
    output logic       done,
    output logic [4:0] trim
);

  // TRIAL TIMING, in clk_ref cycles from the start of a trial
  localparam int SETTLE = 32;
  localparam int WINDOW = 16;
  localparam int READ = 2;
  localparam int LAST = SETTLE + WINDOW + READ - 1;

  logic [1:0] reset_sync;
  logic       run;
  logic [5:0] step;
  logic [2:0] bit_index;
  logic       count_clear;
  logic [7:0] count;
  logic       overflow;

  // RESET RELEASE
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign run = reset_sync[1] && !done;

  // SEQUENCER
  // cal and count_clear come straight from flip-flops, because cal starts the
  // ring and count_clear is an asynchronous clear, so neither may glitch.
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      step        <= '0;
      bit_index   <= 3'd4;
      trim        <= 5'b10000;
      cal         <= 1'b0;
      count_clear <= 1'b1;
      done        <= 1'b0;
    end else if (run) begin
      step <= (step == LAST) ? '0 : step + 1'b1;

      if (step == SETTLE - 2) count_clear <= 1'b0;
      if (step == SETTLE - 1) cal <= 1'b1;
      if (step == SETTLE + WINDOW - 1) cal <= 1'b0;

      // decide two cycles after cal falls, once the ring has stopped
      if (step == LAST) begin
        count_clear <= 1'b1;
        if (overflow || count > N_KEEP) trim[bit_index] <= 1'b0;
        if (bit_index == 3'd0) begin
          done <= 1'b1;
        end else begin
          trim[bit_index-1] <= 1'b1;
          bit_index <= bit_index - 1'b1;
        end
      end
    end

  // RIPPLE COUNTER
  // Only the first stage runs at the ring rate. Each later stage is clocked
  // by the falling edge of the stage below, and the whole count is stable
  // long before it is read.
  always_ff @(posedge fs or posedge count_clear)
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

endmodule
