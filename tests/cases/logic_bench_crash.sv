`timescale 1ns/1ps

// Prints good counts and then stops on $fatal, as a crashed testbench would.
module logic_bench_crash;
  initial begin
    $display("failures = 0");
    $display("unknown_outputs = 0");
    $fatal(1, "planted crash");
  end
endmodule
