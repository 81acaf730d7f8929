`timescale 1ns/1ps

// A module that does not compile.
module logic_bench_broken;
  initial $display("failures = 0")
endmodule
