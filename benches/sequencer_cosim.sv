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

  // Take clk and fire 100 ps after their last change. Icarus can't go back when ngspice
  // rejects a time point, so an edge seen in a rejected point arrives again a few ps later, and
  // the sequencer would count one fire twice. The oscillator's shortest half period is over 80 ns.
  logic clk_held = 1'b0;
  logic fire_held = 1'b0;

  always @(clk) begin
    #0.1 clk_held = clk;
  end

  always @(fire) begin
    #0.1 fire_held = fire;
  end

  sequencer core (
      .clk(clk_held),
      .rst_n(rst_n),
      .fire(fire_held),
      .floor(floor),
      .cap_select(cap_select),
      .mirror_select(mirror_select),
      .code(code)
  );

  // Set the state that reset leaves, at time zero. Runs that start from an .ic of vout see ready
  // high from the first step, and co-simulated registers would otherwise stay unknown. Icarus
  // reports a change made after time zero only at ngspice's next call, too late to be applied.
  // A bench may start at another code with +start_code=N, so that no run walks down from 11.
  int start_code;

  initial begin
    if (!$value$plusargs("start_code=%d", start_code)) start_code = 11;
    core.code = start_code[3:0];
    core.history = core.IDLE;
    core.raised = 1'b0;
  end

endmodule
