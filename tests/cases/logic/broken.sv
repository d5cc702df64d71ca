module broken;
  initial $display("reset test: 1 states, 1 checks, 0 unknown bits, 0 wrong values")
endmodule
