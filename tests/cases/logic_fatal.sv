// Bench that stops itself
module logic_fatal;
  initial $fatal(1, "stopped");
endmodule
