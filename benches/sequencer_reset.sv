// Sequencer reset test
`timescale 1ns / 1ps

module sequencer_reset;

  localparam int SEED = 4242;
  localparam int RUN_EDGES = 200;

  // Every input is unknown until the output comes up
  logic clk;
  logic rst_n;
  logic fire;
  logic [3:0] floor;
  logic [6:0] cap_select;
  logic [3:0] mirror_select;
  logic [3:0] code;

  sequencer dut (.*);

  int seed = SEED;
  int unknown_outputs = 0;
  int checks = 0;
  int shown = 0;
  bit clock_running = 1'b0;

  // Run the clock once the oscillator has started, 100 ns a period
  always begin
    wait (clock_running);
    #50 clk = 1'b1;
    #50 clk = 1'b0;
  end

  // Count unknown output bits
  task automatic check(string where);
    int bad;
    bad = 0;
    for (int index = 0; index < 4; index++) if ($isunknown(code[index])) bad++;
    for (int index = 0; index < 7; index++) if ($isunknown(cap_select[index])) bad++;
    for (int index = 0; index < 4; index++) if ($isunknown(mirror_select[index])) bad++;
    checks++;
    if (bad != 0) begin
      shown++;
      if (shown <= 20)
        $display("FAIL at %0d ns (%s): code %b caps %b mirrors %b", $time, where, code, cap_select, mirror_select);
      unknown_outputs += bad;
    end
  endtask

  // Check just after each clock edge
  always @(clk) if (rst_n !== 1'bx) #1 check("clock edge");

  // Run with known fires after the release
  task automatic run_known(int count);
    repeat (count) begin
      @(posedge clk);
      #10 fire = 1'($random(seed));
      @(negedge clk);
      #2 check("running");
    end
  endtask

  // Release reset with fire known, in the clock's high or low half
  task automatic release_reset(bit in_high_half);
    repeat (2) begin
      @(posedge clk);
      #10 fire = 1'($random(seed));
    end
    if (in_high_half) begin
      @(posedge clk);
      #25 rst_n = 1'b1;
    end else begin
      @(negedge clk);
      #20 rst_n = 1'b1;
    end
    #1 check("release");
  endtask

  initial begin
    $display("sequencer reset test");

    // Power up: reset falls while clock, fire and floor are unknown
    #5 rst_n = 1'b0;
    #1 check("reset with unknown inputs");
    #200 check("reset held, no clock");

    // Start the clock with fire and floor still unknown
    clock_running = 1'b1;
    repeat (4) @(negedge clk);
    #2 check("clock running in reset");

    // Tie the floor, then release and run
    floor = 4'd0;
    release_reset(1'b1);
    run_known(RUN_EDGES);

    // Brown-out resets with fire unknown while held, at several floors
    for (int trial = 0; trial < 10; trial++) begin
      @(posedge clk);
      #(20 + 40 * (trial % 2)) rst_n = 1'b0;
      fire = 1'bx;
      #1 check("reset while running");
      floor = 4'((trial * 7) % 16);
      repeat (3) @(negedge clk);
      #2 check("reset held");
      release_reset(trial % 3 == 0);
      run_known(RUN_EDGES);
    end

    $display("sequencer reset test: %0d checks", checks);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
