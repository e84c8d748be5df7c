// Sequencer rule test
`timescale 1ns / 1ps

module sequencer_rule_test;

  logic clk = 1'b1;
  logic rst_n = 1'b1;
  logic fire = 1'b0;
  logic [3:0] floor = 4'd0;
  logic [6:0] cap_select;
  logic [3:0] mirror_select;
  logic [3:0] code;
  int passed = 0;
  int failed = 0;

  sequencer dut (.*);

  // Present fire, then give one falling and one rising edge
  task automatic edge_with(input logic value);
    fire = value;
    #5 clk = 1'b0;
    #5 clk = 1'b1;
  endtask

  task automatic pattern(input string bits);
    for (int index = 0; index < bits.len(); index++) edge_with(bits[index] == "1");
  endtask

  task automatic expect_code(input string name, input logic [3:0] expected);
    if (code === expected) begin
      passed++;
      $display("pass: %s (code %0d)", name, code);
    end else begin
      failed++;
      $display("FAIL: %s (code %0d, expected %0d)", name, code, expected);
    end
  endtask

  task automatic expect_selects(input string name, input logic [6:0] caps, input logic [3:0] mirrors);
    if (cap_select === caps && mirror_select === mirrors) begin
      passed++;
      $display("pass: %s", name);
    end else begin
      failed++;
      $display("FAIL: %s (caps %b mirrors %b)", name, cap_select, mirror_select);
    end
  endtask

  initial begin
    $display("sequencer rule test");

    // Check reset
    #1 rst_n = 1'b0;
    #2 expect_code("reset sets code 11", 4'd11);
    expect_selects("slowest clock in reset", 7'b1111111, 4'b0000);
    #2 rst_n = 1'b1;
    #1 expect_selects("code 11 selects after reset", 7'b0000000, 4'b1111);

    // Step down and hold
    pattern("100");
    expect_code("fire and two empty edges step down", 4'd10);
    pattern("000");
    expect_code("empty edges alone hold", 4'd10);
    pattern("101");
    expect_code("fire, empty, fire holds", 4'd10);
    pattern("00");
    expect_code("history restarts at the last fire", 4'd9);

    // Step up, then three fires for the next
    pattern("11");
    expect_code("two fires step up", 4'd10);
    pattern("11");
    expect_code("two fires right after an up-step hold", 4'd10);
    pattern("1");
    expect_code("third fire steps up", 4'd11);
    pattern("11");
    expect_code("code saturates at 11", 4'd11);

    // Walk to the bottom
    repeat (12) pattern("100");
    expect_code("code saturates at 0", 4'd0);
    expect_selects("code 0 selects", 7'b1111111, 4'b0000);
    pattern("11");
    expect_code("up from code 0", 4'd1);
    expect_selects("code 1 selects", 7'b0111111, 4'b0000);

    // Raise the floor
    floor = 4'd8;
    pattern("0");
    expect_code("code jumps to a raised floor", 4'd8);
    expect_selects("code 8 selects", 7'b0000000, 4'b0001);
    pattern("100100");
    expect_code("code saturates at the floor", 4'd8);

    // Reset again mid-run
    rst_n = 1'b0;
    #1 expect_code("reset mid-run sets code 11", 4'd11);
    expect_selects("slowest clock in reset mid-run", 7'b1111111, 4'b0000);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "sequencer rule test failed");
    $finish;
  end

endmodule
