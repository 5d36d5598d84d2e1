// Ring-clocked registers with an active-high clear, mapped to dfbbp for its shorter minimum low pulse.
module \$_DFF_PP0_ (input C, input D, input R, output Q);
  wire reset_n;
  \$_NOT_ reset_invert (.A(R), .Y(reset_n));
  sky130_fd_sc_hd__dfbbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .RESET_B(reset_n), .SET_B(1'b1), .Q(Q));
endmodule

module \$_DFF_PP1_ (input C, input D, input R, output Q);
  wire set_n;
  \$_NOT_ set_invert (.A(R), .Y(set_n));
  sky130_fd_sc_hd__dfbbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .RESET_B(1'b1), .SET_B(set_n), .Q(Q));
endmodule
