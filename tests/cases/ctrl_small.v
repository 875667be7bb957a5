/* hand-made gate netlist */
module small(CLK, A, Y, Z);
  input CLK;
  input [1:0] A;
  output [1:0] Y;
  output Z;
  wire n1;
  wire n2;
  wire \u.x[0] ;
  wire [1:0] bus;
  (* keep *)
  sky130_fd_sc_hd__nand2_1 g1 (.A(A[0]), .B(A[1]), .Y(n1));
  sky130_fd_sc_hd__inv_1 \g2[0]  (
    .Y(bus[1]),
    .A(n1)
  );
  sky130_fd_sc_hd__dfxtp_1 r1 (.CLK(CLK), .D(bus[0]), .Q(Y[1]));
  sky130_fd_sc_hd__dfrtp_1 r2 (.Q(n2), .RESET_B(A[1]), .D(n1), .CLK(CLK));
  sky130_fd_sc_hd__nand2_1 g3 (.A(1'b1), .B(\u.x[0] ), .Y(Z));
  // tied input
  sky130_fd_sc_hd__inv_1 g4 (.A(1'h0), .Y(\u.x[0] ));
  assign bus[0] = bus[1];
  assign Y[0] = n1;
endmodule
