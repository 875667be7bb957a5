module unknown(A, B, Y);
  input A;
  input B;
  output Y;
  sky130_fd_sc_hd__xor2_1 g1 (.A(A), .B(B), .X(Y));
endmodule
