// A chain of the library's inverter and buffer, kept through synthesis.
module chain (a, y);
  input a;
  output y;
  wire n1, n2, n3;
  (* keep *) \$_NOT_ i1 (.A(a), .Y(n1));
  (* keep *) \$_BUF_ b1 (.A(n1), .Y(n2));
  (* keep *) \$_NOT_ i2 (.A(n2), .Y(n3));
  (* keep *) \$_BUF_ b2 (.A(n3), .Y(y));
endmodule
