module seq(A);
  input A;
endmodule
