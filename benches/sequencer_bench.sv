// Sequencer bench against the double-half model
`timescale 1ns / 1ps

module sequencer_bench;
  import sequencer_model::*;

  localparam int SEED = 1729;
  localparam int RANDOM_EDGES = 120000;
  localparam int SEGMENTS = 12;
  localparam int SHOWN_FAILURES = 20;

  // Actions a cycle can carry besides its fire
  typedef enum int {
    PLAIN,
    SET_FLOOR,
    RESET_HIGH_HALF,
    RESET_LOW_HALF,
    RELEASE_HIGH_HALF,
    RELEASE_LOW_HALF
  } action_t;

  logic clk = 1'b1;
  logic rst_n;
  logic fire = 1'b0;
  logic [3:0] floor = 4'd0;
  logic [6:0] cap_select;
  logic [3:0] mirror_select;
  logic [3:0] code;

  sequencer dut (.*);

  double_half model = new();
  int seed = SEED;
  int failures = 0;
  int checks = 0;
  int edges = 0;
  string recent = "";

  // Coverage
  int outcomes[9];
  int up_two_from[12];
  int up_three_from[12];
  int down_from[12];
  int floor_held_at[16];
  int resets_running[2];
  int floor_changes_running = 0;
  int hold_armed = 0;

  // Run the clock, 100 ns a period, first falling edge at 50 ns
  always #50 clk = ~clk;

  // Step the model on every falling edge that the sequencer samples
  always @(negedge clk) begin
    outcome_t outcome;
    int from_code;
    bit armed;
    if (rst_n === 1'b1) begin
      from_code = model.code;
      armed = model.after_up;
      outcome = model.sample(fire, floor);
      record(outcome, from_code);
      if (outcome == HOLD && armed) hold_armed++;
      remember(fire ? "1" : "0");
      edges++;
    end else begin
      remember("r");
    end
    #1 compare("edge");
  end

  // Keep the last 24 samples for failure messages, r for an edge in reset
  function automatic void remember(string symbol);
    int first;
    first = (recent.len() > 23) ? recent.len() - 23 : 0;
    recent = {recent.substr(first, recent.len() - 1), symbol};
  endfunction

  // Follow reset as the sequencer does, at once
  always @(negedge rst_n) begin
    model.reset();
    #1 compare("reset");
  end

  always @(posedge rst_n) begin
    #1 compare("release");
  end

  function automatic void record(outcome_t outcome, int from_code);
    outcomes[outcome]++;
    case (outcome)
      UP_TWO: up_two_from[from_code]++;
      UP_THREE: up_three_from[from_code]++;
      DOWN: down_from[from_code]++;
      DOWN_AT_FLOOR: floor_held_at[from_code]++;
      default: ;
    endcase
  endfunction

  task automatic compare(string where);
    bit in_reset;
    logic [3:0] want_code;
    logic [6:0] want_caps;
    logic [3:0] want_mirrors;
    in_reset = (rst_n !== 1'b1);
    want_code = 4'(model.code);
    want_caps = cap_select_of(model.code, in_reset);
    want_mirrors = mirror_select_of(model.code, in_reset);
    checks++;
    if (code !== want_code || cap_select !== want_caps || mirror_select !== want_mirrors) begin
      failures++;
      if (failures <= SHOWN_FAILURES)
        $display("FAIL at %0d ns (%s, floor %0d, last samples %s): code %0d caps %b mirrors %b, model %0d %b %b",
                 $time, where, floor, recent, code, cap_select, mirror_select, want_code, want_caps,
                 want_mirrors);
    end
  endtask

  // Present fire after the rising edge and let one falling edge sample it
  task automatic edge_with(bit value, action_t action = PLAIN, int argument = 0);
    @(posedge clk);
    #10 fire = value;
    case (action)
      SET_FLOOR: begin
        if (rst_n === 1'b1) floor_changes_running++;
        floor = 4'(argument);
      end
      RESET_HIGH_HALF: begin
        #15 rst_n = 1'b0;
        resets_running[0]++;
      end
      RELEASE_HIGH_HALF: #15 rst_n = 1'b1;
      default: ;
    endcase
    @(negedge clk);
    case (action)
      RESET_LOW_HALF: begin
        #20 rst_n = 1'b0;
        resets_running[1]++;
      end
      RELEASE_LOW_HALF: #20 rst_n = 1'b1;
      default: ;
    endcase
    #2;
  endtask

  task automatic pattern(string bits);
    for (int index = 0; index < bits.len(); index++) edge_with(bits[index] == "1");
  endtask

  // Known answers from the architecture's rule, which hold the model to it as well
  task automatic expect_code(string name, int expected);
    checks++;
    if (code !== 4'(expected) || model.code != expected) begin
      failures++;
      $display("FAIL: %s (code %0d, model %0d, expected %0d)", name, code, model.code, expected);
    end else begin
      $display("pass: %s (code %0d)", name, expected);
    end
  endtask

  task automatic walk_down_to(int target);
    while (model.code > target) pattern("100");
  endtask

  task automatic reset_cycle(action_t assert_action, action_t release_action, int held_edges);
    edge_with(1'b0, assert_action);
    repeat (held_edges) edge_with(1'($random(seed)));
    edge_with(1'b0, release_action);
  endtask

  // Fire probability of each random segment, per mille
  function automatic int fire_per_mille(int segment);
    case (segment)
      0: return 500;
      1: return 200;
      2: return 800;
      3: return 350;
      4: return 650;
      5: return 950;
      6: return 50;
      7: return 500;
      8: return 600;
      9: return 400;
      10: return 700;
      default: return 300;
    endcase
  endfunction

  function automatic int draw(int range);
    int value;
    value = $random(seed) % range;
    return (value < 0) ? value + range : value;
  endfunction

  // Directed sequences, one group for each part of the rule
  task automatic directed();
    $display("sequencer bench: directed sequences");

    // Start from reset
    #1 rst_n = 1'b0;
    edge_with(1'b1);
    edge_with(1'b0, RELEASE_HIGH_HALF);
    expect_code("reset leaves code 11", 11);

    // Down, hold and the restart at the last fire
    pattern("100");
    expect_code("fire and two empty edges step down", 10);
    pattern("0000");
    expect_code("empty edges alone hold", 10);
    pattern("101");
    expect_code("fire, empty, fire holds", 10);
    pattern("00");
    expect_code("the closing fire of a hold starts the next judgement", 9);
    pattern("10101");
    expect_code("repeated holds", 9);
    pattern("1");
    expect_code("a fire after a hold's fire steps up", 10);

    // Three fires after an up-step
    pattern("11");
    expect_code("two fires right after an up-step wait", 10);
    pattern("1");
    expect_code("the third fire steps up", 11);
    pattern("11111");
    expect_code("code saturates at 11", 11);
    walk_down_to(6);
    pattern("11");
    expect_code("two fires after a down-step step up", 7);
    pattern("110");
    expect_code("two fires then an empty edge wait", 7);
    pattern("0");
    expect_code("two fires and two empty edges step down", 6);
    pattern("11");
    pattern("1101");
    expect_code("two fires, empty, fire hold", 7);
    pattern("1");
    expect_code("a hold disarms the three-fire rule", 8);
    pattern("100");
    pattern("11");
    expect_code("a down-step disarms the three-fire rule", 8);
    pattern("111111");
    expect_code("three fires again after each three-fire step", 10);
    pattern("101");
    pattern("11");
    expect_code("hold, then two fires", 11);

    // Every code up by two fires, each after a hold
    walk_down_to(0);
    pattern("100100");
    expect_code("code saturates at floor 0", 0);
    pattern("11");
    repeat (10) pattern("1011");
    expect_code("two-fire steps from every code", 11);

    // Every code up by three fires
    walk_down_to(0);
    pattern("11");
    repeat (10) pattern("111");
    expect_code("three-fire steps from every code", 11);

    // Floor raised over the code, with and without a fire on the lifting edge
    walk_down_to(2);
    edge_with(1'b0, SET_FLOOR, 8);
    expect_code("code lifts to a raised floor", 8);
    pattern("100");
    expect_code("code saturates at floor 8", 8);
    walk_down_to(8);
    floor = 4'd0;
    walk_down_to(3);
    edge_with(1'b1, SET_FLOOR, 5);
    expect_code("a fire on the lifting edge counts for nothing", 5);
    pattern("1");
    expect_code("one fire after the lift waits", 5);
    pattern("1");
    expect_code("two fires after the lift step up", 6);
    edge_with(1'b0, SET_FLOOR, 6);
    pattern("100");
    expect_code("floor equal to the code holds it", 6);
    edge_with(1'b1, SET_FLOOR, 2);
    pattern("0100100100100100");
    expect_code("a lowered floor lets the code down to it", 2);

    // Floors over 11 pin the code at 11
    edge_with(1'b0, SET_FLOOR, 13);
    expect_code("floor 13 lifts the code to 11", 11);
    pattern("100100");
    expect_code("floor 13 holds 11", 11);
    edge_with(1'b0, SET_FLOOR, 15);
    pattern("100");
    edge_with(1'b0, SET_FLOOR, 11);
    pattern("100");
    expect_code("floor 11 holds 11", 11);
    edge_with(1'b0, SET_FLOOR, 12);
    pattern("1100");
    edge_with(1'b0, SET_FLOOR, 0);

    // Reset in the middle of a judgement, in each half of the clock
    walk_down_to(4);
    pattern("1");
    reset_cycle(RESET_HIGH_HALF, RELEASE_HIGH_HALF, 2);
    expect_code("reset after one fire sets 11", 11);
    walk_down_to(5);
    pattern("1");
    reset_cycle(RESET_LOW_HALF, RELEASE_LOW_HALF, 1);
    pattern("0");
    expect_code("reset clears a pending fire and empty edge", 11);
    walk_down_to(5);
    pattern("11");
    pattern("11");
    reset_cycle(RESET_HIGH_HALF, RELEASE_LOW_HALF, 3);
    pattern("100");
    expect_code("reset after two armed fires", 10);
    pattern("10");
    reset_cycle(RESET_HIGH_HALF, RELEASE_HIGH_HALF, 0);
    pattern("0");
    expect_code("reset between an empty edge and the next", 11);
    edge_with(1'b0, SET_FLOOR, 7);
    walk_down_to(7);
    reset_cycle(RESET_HIGH_HALF, RELEASE_HIGH_HALF, 2);
    expect_code("reset over a floor of 7 sets 11", 11);
    walk_down_to(7);
    pattern("100");
    expect_code("floor 7 still holds after reset", 7);
    edge_with(1'b0, SET_FLOOR, 0);
  endtask

  // Seeded random segments with rare floor changes and resets
  task automatic random_run();
    int per_mille;
    int roll;
    $display("sequencer bench: %0d random edges, seed %0d", RANDOM_EDGES, SEED);
    for (int count = 0; count < RANDOM_EDGES; count++) begin
      per_mille = fire_per_mille((count * SEGMENTS) / RANDOM_EDGES);
      roll = draw(10000);
      if (roll < 4) begin
        edge_with(draw(1000) < per_mille, SET_FLOOR, (draw(2) == 0) ? 0 : draw(16));
      end else if (roll < 7) begin
        reset_cycle((draw(2) == 0) ? RESET_HIGH_HALF : RESET_LOW_HALF,
                    (draw(2) == 0) ? RELEASE_HIGH_HALF : RELEASE_LOW_HALF, draw(4));
      end else begin
        edge_with(draw(1000) < per_mille);
      end
    end
  endtask

  // Count every coverage bin that stayed empty as a failure
  task automatic hole(string name);
    failures++;
    $display("FAIL: not covered: %s", name);
  endtask

  task automatic check_coverage();
    if (outcomes[HOLD] == 0) hole("hold");
    if (outcomes[UP_AT_TOP] == 0) hole("up decision at 11");
    if (outcomes[TO_FLOOR] == 0) hole("lift to the floor");
    if (outcomes[WAIT] == 0) hole("waiting edge");
    if (outcomes[NONE] == 0) hole("empty edge with no history");
    if (hold_armed == 0) hole("hold while armed");
    for (int level = 0; level < 11; level++) if (up_two_from[level] == 0) hole($sformatf("two-fire step from %0d", level));
    for (int level = 1; level < 11; level++) if (up_three_from[level] == 0) hole($sformatf("three-fire step from %0d", level));
    for (int level = 1; level < 12; level++) if (down_from[level] == 0) hole($sformatf("down-step from %0d", level));
    if (floor_held_at[0] == 0) hole("down decision at floor 0");
    if (floor_held_at[8] == 0) hole("down decision at floor 8");
    if (floor_held_at[11] == 0) hole("down decision at 11 under a floor over 11");
    if (resets_running[0] == 0) hole("reset in the clock's high half");
    if (resets_running[1] == 0) hole("reset in the clock's low half");
    if (floor_changes_running == 0) hole("floor change while running");
  endtask

  initial begin
    $display("sequencer bench");
    directed();
    random_run();
    check_coverage();
    $display("sequencer bench: %0d edges, %0d checks", edges, checks);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
