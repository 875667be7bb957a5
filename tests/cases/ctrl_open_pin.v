module open_pin(A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__nand2_1 g1 (.A(A), .Y(Y));
endmodule
