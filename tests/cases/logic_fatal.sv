// Stops with $fatal after its plan line, as the testbench's period budget does
module logic_fatal;
  initial begin
    $display("plan seed=11 sweep=1224 random=600");
    $fatal(1, "bench did not finish within its period budget");
  end
endmodule
