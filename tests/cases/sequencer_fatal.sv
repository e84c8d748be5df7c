// Simulation that prints its figures and then stops with an error
module sequencer_fatal;
  initial begin
    $display("checks = 1");
    $display("failures = 0");
    $fatal(1, "stopped");
  end
endmodule
