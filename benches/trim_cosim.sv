// Trim logic for the whole-circuit decks, with the clock gates' enable brought out to the bench's gate cells.
`timescale 1ns / 1ps

module hopvernier_trim_cosim (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fs,
    input  logic       ff,
    output logic       cal,
    output logic       cal_f,
    output logic       done,
    output logic [4:0] trim,
    output logic [4:0] ratio,
    output logic       trim_err,
    output logic       searching
);

  hopvernier_trim trim_logic (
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

  assign searching = trim_logic.searching;

endmodule
