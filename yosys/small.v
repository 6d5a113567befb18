module small (input a, b, c, d, output y, z);
  assign y = ~((a & b) | c);
  assign z = (a ^ d) | ~(b & c);
endmodule
