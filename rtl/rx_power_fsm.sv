// Idle and wake. In idle every enable is low and hold is high, while the codes stay where they are
// and this machine keeps running on clk_500m, which never stops. Wake raises the enables in the
// order bias, clocks (clkbuf drivers and demux), front end (tia, tia_ref, s2d) and equaliser (vga,
// ctle), each after its own wait in words, and releases hold last. Entering idle raises hold one
// word before the enables fall, so the trim capacitor is isolated before its loop turns off.
module rx_power_fsm #(
  parameter int BIAS_WORDS  = 10,
  parameter int CLOCK_WORDS = 2,
  parameter int FE_WORDS    = 4,
  parameter int EQ_WORDS    = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic idle,
  output logic en_bias,
  output logic en_clk,
  output logic en_fe,
  output logic en_eq,
  output logic hold,
  output logic awake
);

  typedef enum logic [2:0] {OFF, BIAS, CLOCK, FRONT, EQUALISER, ON, LEAVING} state_t;

  state_t     state;
  logic [4:0] words;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= OFF;
      words   <= '0;
      en_bias <= 1'b0;
      en_clk  <= 1'b0;
      en_fe   <= 1'b0;
      en_eq   <= 1'b0;
      hold    <= 1'b1;
      awake   <= 1'b0;
    end else if (idle && state != OFF) begin
      // hold first, then every enable off
      hold  <= 1'b1;
      awake <= 1'b0;
      if (state == LEAVING) begin
        state   <= OFF;
        en_bias <= 1'b0;
        en_clk  <= 1'b0;
        en_fe   <= 1'b0;
        en_eq   <= 1'b0;
      end else begin
        state <= LEAVING;
      end
    end else begin
      words <= words + 5'd1;
      case (state)
        OFF: if (!idle) begin
          state   <= BIAS;
          words   <= '0;
          en_bias <= 1'b1;
        end
        BIAS: if (words == 5'(BIAS_WORDS - 1)) begin
          state  <= CLOCK;
          words  <= '0;
          en_clk <= 1'b1;
        end
        CLOCK: if (words == 5'(CLOCK_WORDS - 1)) begin
          state <= FRONT;
          words <= '0;
          en_fe <= 1'b1;
        end
        FRONT: if (words == 5'(FE_WORDS - 1)) begin
          state <= EQUALISER;
          words <= '0;
          en_eq <= 1'b1;
        end
        EQUALISER: if (words == 5'(EQ_WORDS - 1)) begin
          state <= ON;
          hold  <= 1'b0;
          awake <= 1'b1;
        end
        default: ;
      endcase
    end
  end

endmodule
