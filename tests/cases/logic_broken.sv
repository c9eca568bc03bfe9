// Bench with a syntax error
module logic_broken;
  initial $display("never")
endmodule
