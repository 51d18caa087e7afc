// Two successive-approximation searches of a code against the ones density of the slicers. A higher
// code gives fewer ones. The first search finds the last code where the density is above 9/16, the
// second the last code where it is still at least 7/16, and the result is the midpoint between the
// first code below 9/16 and that last code. Inside an open eye the density stays at one half over
// many codes, so this lands in the middle of the eye rather than at its edge.
module rx_density_search #(
  parameter int WIDTH  = 7,
  parameter int BITS   = 32,
  parameter int WORDS  = 16,
  parameter int SETTLE = 8
) (
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      abort,
  input  logic                      start,
  input  logic                      word_valid,
  input  logic [$clog2(BITS+1)-1:0] ones,
  output logic [WIDTH-1:0]          code,
  output logic [WIDTH-1:0]          span,
  output logic                      busy,
  output logic                      done
);

  localparam int TOTAL      = BITS * WORDS;
  localparam int SUM_WIDTH  = $clog2(TOTAL + 1) + 5;
  localparam int WORD_WIDTH = $clog2(WORDS + SETTLE + 1);
  localparam int BIT_WIDTH  = $clog2(WIDTH + 1);
  localparam logic [SUM_WIDTH-1:0] HIGH_LIMIT = SUM_WIDTH'(9 * TOTAL);
  localparam logic [SUM_WIDTH-1:0] LOW_LIMIT  = SUM_WIDTH'(7 * TOTAL);

  logic [SUM_WIDTH-1:0]  ones_sum;
  logic [WORD_WIDTH-1:0] words;
  logic [BIT_WIDTH-1:0]  bit_index;
  logic                  upper_pass;
  logic [WIDTH-1:0]      result;
  logic [WIDTH-1:0]      lower_edge;
  logic [WIDTH-1:0]      trial;
  logic                  above;
  logic [WIDTH-1:0]      kept;
  logic [WIDTH+1:0]      midpoint;

  assign trial = result | (WIDTH'(1) << bit_index);

  // density above 9/16 (first search) or at least 7/16 (second), times 16
  always_comb begin
    if (upper_pass)
      above = (ones_sum << 4) >= LOW_LIMIT;
    else
      above = (ones_sum << 4) > HIGH_LIMIT;
  end

  assign kept = above ? trial : result;

  // rounded midpoint of the first code below 9/16 and the last code at 7/16 or more
  assign midpoint = ({2'b0, lower_edge} + {2'b0, kept} + (WIDTH+2)'(2)) >> 1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ones_sum   <= '0;
      words      <= '0;
      bit_index  <= '0;
      upper_pass <= 1'b0;
      result     <= '0;
      lower_edge <= '0;
      code       <= '0;
      span       <= '0;
      busy       <= 1'b0;
      done       <= 1'b0;
    end else if (abort) begin
      ones_sum <= '0;
      words    <= '0;
      busy     <= 1'b0;
      done     <= 1'b0;
    end else if (start) begin
      ones_sum   <= '0;
      words      <= '0;
      bit_index  <= BIT_WIDTH'(WIDTH - 1);
      upper_pass <= 1'b0;
      result     <= '0;
      code       <= WIDTH'(1) << (WIDTH - 1);
      busy       <= 1'b1;
      done       <= 1'b0;
    end else if (busy && word_valid) begin
      // settle, then count over WORDS words
      words <= words + WORD_WIDTH'(1);
      if (words >= WORD_WIDTH'(SETTLE))
        ones_sum <= ones_sum + SUM_WIDTH'(ones);

      if (words == WORD_WIDTH'(SETTLE + WORDS)) begin
        words    <= '0;
        ones_sum <= '0;

        if (bit_index != '0) begin
          result    <= kept;
          bit_index <= bit_index - BIT_WIDTH'(1);
          code      <= kept | (WIDTH'(1) << (bit_index - BIT_WIDTH'(1)));
        end else if (!upper_pass) begin
          lower_edge <= kept;
          upper_pass <= 1'b1;
          result     <= '0;
          bit_index  <= BIT_WIDTH'(WIDTH - 1);
          code       <= WIDTH'(1) << (WIDTH - 1);
        end else begin
          result <= kept;
          // codes over which the density stays near one half: the eye's opening in codes
          span   <= (kept > lower_edge) ? kept - lower_edge : '0;
          code   <= (midpoint > (WIDTH+2)'((1 << WIDTH) - 1)) ? {WIDTH{1'b1}} : midpoint[WIDTH-1:0];
          busy   <= 1'b0;
          done   <= 1'b1;
        end
      end
    end
  end

endmodule
