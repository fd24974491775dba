module seq(A, CLK, WWL_EN);
  input [1:0] A;
  input CLK;
  output [3:3] WWL_EN;
  wire n1;
  wire \tick_q[2] ;
  sg13g2_nand2_1 _1_ (
    .A(A[0]),
    .B(A[1]),
    .Y(n1)
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(CLK),
    .D(n1),
    .Q(WWL_EN[3]),
    .RESET_B(\tick_q[2] )
  );
  assign WWL_EN[3] = n1;
endmodule
