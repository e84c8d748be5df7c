// Double-half reference model
package sequencer_model;

  localparam int TOP = 11;

  // Rule outcomes, also used as coverage bins
  typedef enum int {
    NONE,
    WAIT,
    UP_TWO,
    UP_THREE,
    UP_AT_TOP,
    DOWN,
    DOWN_AT_FLOOR,
    HOLD,
    TO_FLOOR
  } outcome_t;

  class double_half;
    int code;
    bit after_up;

    // Samples since the history was last cleared, newest in bit 0, at most three kept
    int held;
    bit [2:0] samples;

    function new();
      reset();
    endfunction

    function void reset();
      code = TOP;
      after_up = 1'b0;
      clear();
    endfunction

    function void clear();
      held = 0;
      samples = 3'b000;
    endfunction

    // Check the latest samples, oldest first, against fires (1) and empty edges (0)
    function bit ends_with(int length, bit [2:0] pattern);
      bit [2:0] mask;
      if (held < length) return 1'b0;
      mask = 3'((1 << length) - 1);
      return (samples & mask) == pattern;
    endfunction

    // Apply one sampled edge
    // A code under the floor is lifted to it and the history restarts, as after any change.
    // The edge that lifts it counts for nothing else. A step at 11 or at the floor is still a
    // decision and clears the history. Only a real up-step arms the three-fire rule, and a
    // hold or a down decision disarms it.
    function outcome_t sample(bit fire, logic [3:0] floor);
      int lowest;
      bit armed;
      lowest = (floor > TOP) ? TOP : int'(floor);

      if (code < lowest) begin
        code = lowest;
        after_up = 1'b0;
        clear();
        return TO_FLOOR;
      end

      // A history starts at a fire
      if (held == 0 && !fire) return NONE;
      samples = {samples[1:0], fire};
      if (held < 3) held++;

      armed = after_up;
      if (armed ? ends_with(3, 3'b111) : ends_with(2, 3'b011)) begin
        clear();
        if (code == TOP) return UP_AT_TOP;
        code++;
        after_up = 1'b1;
        return armed ? UP_THREE : UP_TWO;
      end

      if (ends_with(3, 3'b100)) begin
        clear();
        after_up = 1'b0;
        if (code <= lowest) return DOWN_AT_FLOOR;
        code--;
        return DOWN;
      end

      // The closing fire of a hold opens the next judgement
      if (ends_with(3, 3'b101)) begin
        after_up = 1'b0;
        return HOLD;
      end

      return WAIT;
    endfunction
  endclass

  // Selects of a code, from the oscillator's weights
  // Capacitor bit k and mirror bit k carry 2^k units. Codes 0 to 7 keep 2^(7 - code) - 1
  // capacitor units on, codes 8 to 11 add 2^(code - 7) - 1 mirror units, and reset selects
  // every capacitor bit, the slowest clock.
  function automatic logic [6:0] cap_select_of(int code, bit in_reset);
    if (in_reset) return 7'h7f;
    if (code > 7) return 7'd0;
    return 7'((1 << (7 - code)) - 1);
  endfunction

  function automatic logic [3:0] mirror_select_of(int code, bit in_reset);
    if (in_reset || code < 8) return 4'd0;
    return 4'((1 << (code - 7)) - 1);
  endfunction

endpackage
