// Sequencer under co-simulation
`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fire,
    input  logic [3:0] floor,
    output logic [6:0] cap_select,
    output logic [3:0] mirror_select,
    output logic [3:0] code
);

  // Give the reset that start-up gives. Runs that start from an .ic of vout see ready high from
  // the first step, and a co-simulated register would otherwise stay unknown.
  logic power_up = 1'b1;

  initial begin
    #1 power_up = 1'b0;
    #1 power_up = 1'b1;
  end

  sequencer core (
      .clk(clk),
      .rst_n(rst_n & power_up),
      .fire(fire),
      .floor(floor),
      .cap_select(cap_select),
      .mirror_select(mirror_select),
      .code(code)
  );

endmodule
