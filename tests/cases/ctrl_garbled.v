module garbled(A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__inv_1 g1 (.A(A), .Y(Y)
