// Idle and wake. In idle every enable is low and hold is high, while the codes stay where they are
// and this machine keeps running on clk_500m, which never stops. Wake raises the enables in the
// order bias, clocks (clkbuf drivers and demux), front end (tia, tia_ref, s2d) and equaliser (vga,
// ctle), each after its own wait in words, and releases hold last. Entering idle raises hold one
// word before the enables fall, so the trim capacitor is isolated before its loop turns off, and a
// request that is gone by then still ends in OFF, from where the wake starts again.
module rx_power_fsm #(
  parameter int BIAS_WORDS  = 10,
  parameter int CLOCK_WORDS = 2,
  parameter int FE_WORDS    = 4,
  parameter int EQ_WORDS    = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic idle,
  input  logic hold_request,
  output logic en_bias,
  output logic en_clk,
  output logic en_fe,
  output logic en_eq,
  output logic hold,
  output logic awake
);

  typedef enum logic [2:0] {OFF, BIAS, CLOCK, FRONT, EQUALISER, ON, LEAVING} state_t;

  state_t     state;
  state_t     next;
  logic [4:0] words;
  logic [3:0] enables;

  always_comb begin
    next = state;
    if (idle && state != OFF) begin
      if (state == LEAVING)
        next = OFF;
      else
        next = LEAVING;
    end else begin
      case (state)
        OFF:       if (!idle) next = BIAS;
        BIAS:      if (words == 5'(BIAS_WORDS - 1)) next = CLOCK;
        CLOCK:     if (words == 5'(CLOCK_WORDS - 1)) next = FRONT;
        FRONT:     if (words == 5'(FE_WORDS - 1)) next = EQUALISER;
        EQUALISER: if (words == 5'(EQ_WORDS - 1)) next = ON;
        LEAVING:   next = OFF;
        default:   ;
      endcase
    end
  end

  // enables of the next state, {eq, fe, clk, bias}; LEAVING keeps those it had
  always_comb begin
    case (next)
      OFF:       enables = 4'b0000;
      BIAS:      enables = 4'b0001;
      CLOCK:     enables = 4'b0011;
      FRONT:     enables = 4'b0111;
      LEAVING:   enables = {en_eq, en_fe, en_clk, en_bias};
      default:   enables = 4'b1111;
    endcase
  end

  // Every output is a flop, so no decoding glitch reaches the blocks' headers or the trim loop.
  // The sequencer's hold request is registered here, one word after its state.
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
    end else begin
      state <= next;
      words <= (next == state) ? words + 5'd1 : '0;
      {en_eq, en_fe, en_clk, en_bias} <= enables;
      hold  <= next != ON || hold_request;
      awake <= next == ON;
    end
  end

endmodule
