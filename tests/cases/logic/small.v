module small (clk, d, q);
  input clk;
  input d;
  output [1:0] q;
  wire n1;
  inv u1 (.A(d), .Y(n1));
  inv u2 (.A(n1), .Y(q[0]));
  inv u3 (.A(clk), .Y(q[1]));
endmodule
