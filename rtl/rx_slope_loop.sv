// CTLE weight loop on slope_det, as a knee search. A pass steps the weight up from 0 in steps of STEP
// and takes a reading at each weight: a successive-approximation search on sref for the last code at
// which up still wins the majority of COUNT words. The pass stops at the first step that shortens the
// reading by less than 1/2^SHIFT of it and leaves the weight one step back, at the last step that paid.
// A reading at the top sref code measures nothing, so the weight always steps past it.
module rx_slope_loop #(
  parameter int SREF_BITS = 4,
  parameter int SETTLE    = 3,
  parameter int COUNT     = 5,
  parameter int STEP      = 4,
  parameter int SHIFT     = 3
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 abort,
  input  logic                 load,
  input  logic [5:0]           load_value,
  input  logic                 start,
  input  logic                 up,
  input  logic                 word_valid,
  input  logic [SREF_BITS-1:0] sref_held,
  output logic [5:0]           weight,
  output logic [SREF_BITS-1:0] sref,
  output logic [SREF_BITS-1:0] reading,
  output logic                 pass_done,
  output logic                 pushed_top
);

  localparam int WORD_WIDTH = $clog2(SETTLE + COUNT + 1);
  localparam int UP_WIDTH   = $clog2(COUNT + 1) + 1;
  localparam int BIT_WIDTH  = $clog2(SREF_BITS + 1);
  localparam int DIFF_WIDTH = SREF_BITS + SHIFT + 2;
  localparam logic [SREF_BITS-1:0] TOP = {SREF_BITS{1'b1}};

  typedef enum logic [1:0] {
    IDLE    = 2'd0,
    SEARCH  = 2'd1,
    COMPARE = 2'd2
  } state_t;

  state_t                state;
  logic                  up_taken;
  logic [UP_WIDTH-1:0]   ups;
  logic [UP_WIDTH-1:0]   ups_now;
  logic [WORD_WIDTH-1:0] words;
  logic [BIT_WIDTH-1:0]  bit_index;
  logic [SREF_BITS-1:0]  found;
  logic [SREF_BITS-1:0]  trial;
  logic [SREF_BITS-1:0]  found_now;
  logic [SREF_BITS-1:0]  previous;
  logic                  first;
  logic                  last_word;
  logic                  stop;
  logic signed [DIFF_WIDTH-1:0] previous_wide;
  logic signed [DIFF_WIDTH-1:0] reading_wide;
  logic signed [DIFF_WIDTH-1:0] shortened;

  // up holds for the word and is taken on the rising edge of clk_500m
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      up_taken <= 1'b0;
    else
      up_taken <= up;
  end

  assign trial     = found | (SREF_BITS'(1) << bit_index);
  assign ups_now   = ups + UP_WIDTH'(words >= WORD_WIDTH'(SETTLE) && up_taken);
  assign last_word = word_valid && words == WORD_WIDTH'(SETTLE + COUNT - 1);
  assign found_now = ((ups_now << 1) > UP_WIDTH'(COUNT)) ? trial : found;

  // stop when 2^SHIFT (previous - reading) < previous
  assign previous_wide = {{(DIFF_WIDTH - SREF_BITS){1'b0}}, previous};
  assign reading_wide  = {{(DIFF_WIDTH - SREF_BITS){1'b0}}, reading};
  assign shortened     = (previous_wide - reading_wide) <<< SHIFT;
  assign stop          = previous != TOP && shortened < previous_wide;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      weight     <= '0;
      sref       <= '0;
      reading    <= '0;
      previous   <= '0;
      first      <= 1'b0;
      found      <= '0;
      bit_index  <= '0;
      ups        <= '0;
      words      <= '0;
      pass_done  <= 1'b0;
      pushed_top <= 1'b0;
    end else begin
      sref <= (state == SEARCH) ? trial : sref_held;

      if (abort) begin
        state      <= IDLE;
        pass_done  <= 1'b0;
        pushed_top <= 1'b0;
        ups        <= '0;
        words      <= '0;
      end else if (start) begin
        state      <= SEARCH;
        weight     <= '0;
        first      <= 1'b1;
        found      <= '0;
        bit_index  <= BIT_WIDTH'(SREF_BITS - 1);
        ups        <= '0;
        words      <= '0;
        pass_done  <= 1'b0;
        pushed_top <= 1'b0;
      end else begin
        case (state)
          SEARCH: if (word_valid) begin
            ups   <= ups_now;
            words <= words + WORD_WIDTH'(1);
            if (last_word) begin
              ups   <= '0;
              words <= '0;
              found <= found_now;
              if (bit_index == '0) begin
                state   <= COMPARE;
                reading <= found_now;
              end else begin
                bit_index <= bit_index - BIT_WIDTH'(1);
              end
            end
          end

          COMPARE: begin
            first    <= 1'b0;
            previous <= reading;
            if (!first && stop) begin
              state     <= IDLE;
              weight    <= weight - 6'(STEP);
              pass_done <= 1'b1;
            end else if (weight > 6'(63 - STEP)) begin
              state      <= IDLE;
              pass_done  <= 1'b1;
              pushed_top <= 1'b1;
            end else begin
              state     <= SEARCH;
              weight    <= weight + 6'(STEP);
              found     <= '0;
              bit_index <= BIT_WIDTH'(SREF_BITS - 1);
            end
          end

          default: ;
        endcase
      end

      if (load)
        weight <= load_value;
    end
  end

endmodule
