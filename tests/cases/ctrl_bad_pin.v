module bad_pin(A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__inv_1 g1 (.A(A), .Z(Y));
endmodule
