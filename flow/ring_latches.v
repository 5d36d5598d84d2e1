// LATCHES
module \$_DLATCH_P_ (input E, input D, output Q);
  sky130_fd_sc_hd__dlxtp_1 _TECHMAP_REPLACE_ (.D(D), .GATE(E), .Q(Q));
endmodule

module \$_DLATCH_N_ (input E, input D, output Q);
  sky130_fd_sc_hd__dlxtn_1 _TECHMAP_REPLACE_ (.D(D), .GATE_N(E), .Q(Q));
endmodule

// RING-CLOCKED REGISTERS
// Every rising-edge register with an active-high clear is clocked by fs or
// ff, or by the beat pulse, and is built as a master latch open while the
// clock is low and a slave open while it is high. The master needs 0.31 ns
// low at ss -40 C where a flip-flop needs 0.55 ns, and the rings' low time
// is the short phase. The slave keeps the register's name, so the
// constraints find its Q.
module \$_DFF_PP0_ (input C, input D, input R, output Q);
  wire reset_n;
  wire held;

  \$_NOT_ reset_invert (.A(R), .Y(reset_n));
  sky130_fd_sc_hd__dlrtn_1 master (.D(D), .GATE_N(C), .RESET_B(reset_n), .Q(held));
  sky130_fd_sc_hd__dlrtp_1 _TECHMAP_REPLACE_ (.D(held), .GATE(C), .RESET_B(reset_n), .Q(Q));
endmodule

// The kit has no latch with a preset, so the preset register (fresh) holds
// its inverse in a pair with a clear.
module \$_DFF_PP1_ (input C, input D, input R, output Q);
  wire reset_n;
  wire data_n;
  wire held;
  wire stored_n;

  \$_NOT_ reset_invert (.A(R), .Y(reset_n));
  \$_NOT_ data_invert (.A(D), .Y(data_n));
  sky130_fd_sc_hd__dlrtn_1 master (.D(data_n), .GATE_N(C), .RESET_B(reset_n), .Q(held));
  sky130_fd_sc_hd__dlrtp_1 _TECHMAP_REPLACE_ (.D(held), .GATE(C), .RESET_B(reset_n), .Q(stored_n));
  \$_NOT_ output_invert (.A(stored_n), .Y(Q));
endmodule
