module xor_b (a, b, x);
  input a, b;
  output x;

  sky130_fd_sc_hdll__xor2_1 u0 (.A(a), .B(b), .X(x));
endmodule
