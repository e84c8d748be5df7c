// ilmcap double-half sequencer
`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fire,
    input  logic [3:0] floor,
    output logic [6:0] cap_select,
    output logic [3:0] mirror_select,
    output logic [3:0] code
);

  localparam logic [3:0] TOP = 4'd11;

  typedef enum logic [1:0] {
    IDLE,
    FIRED,
    FIRED_TWICE,
    FIRED_EMPTY
  } history_t;

  // Keep the binary state encoding. Reset is released asynchronously to clk, and the first
  // edge after it may then move only history[0]. Yosys recodes the state one-hot by default,
  // which moves two bits there, and a release inside their recovery window can leave no state
  // bit set, which holds the code at 11 until the next reset.
  (* fsm_encoding = "none" *)
  history_t history;
  logic raised;
  logic [3:0] lowest;

  assign lowest = (floor > TOP) ? TOP : floor;

  // Sample fire on the falling edge, half a period after the decision
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code    <= TOP;
      history <= IDLE;
      raised  <= 1'b0;
    end else if (code < lowest) begin
      code    <= lowest;
      history <= IDLE;
      raised  <= 1'b0;
    end else begin
      case (history)
        IDLE: begin
          if (fire) history <= FIRED;
        end

        // Two fires in a row step up, or three right after an up-step
        FIRED: begin
          if (fire && raised) begin
            history <= FIRED_TWICE;
          end else if (fire) begin
            history <= IDLE;
            if (code < TOP) begin
              code   <= code + 4'd1;
              raised <= 1'b1;
            end
          end else begin
            history <= FIRED_EMPTY;
          end
        end

        FIRED_TWICE: begin
          if (fire) begin
            history <= IDLE;
            if (code < TOP) code <= code + 4'd1;
          end else begin
            history <= FIRED_EMPTY;
          end
        end

        // Fire, empty, fire holds; fire, empty, empty steps down
        FIRED_EMPTY: begin
          if (fire) begin
            history <= FIRED;
            raised  <= 1'b0;
          end else begin
            history <= IDLE;
            raised  <= 1'b0;
            if (code > lowest) code <= code - 4'd1;
          end
        end

        default: history <= IDLE;
      endcase
    end
  end

  // Decode capacitor bits for codes 0 to 7 and mirror bits for 8 to 11
  // Select the slowest clock while in reset. Nothing switches until the output is up, so a
  // clock at code 11 would only load the start-up path. Code 11 takes over as reset ends.
  always_comb begin
    for (int bit_index = 0; bit_index < 7; bit_index++)
      cap_select[bit_index] = !rst_n || ((code <= 4'd7) && (bit_index < 7 - int'(code)));
    for (int bit_index = 0; bit_index < 4; bit_index++)
      mirror_select[bit_index] = rst_n && (code >= 4'd8) && (bit_index < int'(code) - 7);
  end

endmodule
