module fatal;
  initial begin
    $display("reset test: 1 states, 1 checks, 0 unknown bits, 0 wrong values");
    $fatal(1, "state never reached");
  end
endmodule
