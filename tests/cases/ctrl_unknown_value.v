module unknown_value(Y);
  output Y;
  sky130_fd_sc_hd__inv_1 g1 (.A(1'bx), .Y(Y));
endmodule
