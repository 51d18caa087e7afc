// Search of offset_code on the ones density of both data slicers, with the analog trim loop held.
// The search settles on the middle of the codes where the density stays at one half, at the top gain
// code. The slicers' own offsets, referred back through the chain, still bias it, so the sequencer
// repeats it (refine) once the slicer trims are in place. Hold is then released and the trim loop
// gets TRIM_SETTLE words before training goes on. The refining search also tells whether the eye spans
// fewer codes than a fraction of the offset code found, which marks an input too weak for the gain loop.
module rx_offset_search #(
  // The offset code is the average photocurrent in codes, so span / offset_code is the modulation
  // depth and holds across corners where a fixed count of codes does not (the code step moves).
  parameter int NARROW_SIXTEENTHS = 4,
  parameter int WORDS             = 12,
  parameter int SETTLE            = 8,
  // 2.05 us, 3.1 time constants of the trim loop at tt_25c (0.651 us), so the gain pass starts on a
  // settled offset. At ss_105c (about 1.6 us) the loop still moves through the first gain pass.
  parameter int TRIM_SETTLE       = 1024
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        abort,
  input  logic        start,
  input  logic        refine,
  input  logic [31:0] word,
  input  logic        word_valid,
  output logic [6:0]  offset_code,
  output logic        hold,
  output logic        first_done,
  output logic        done,
  output logic        narrow,
  output logic [6:0]  eye_span,
  output logic [6:0]  eye_threshold
);

  localparam int COUNT_WIDTH = $clog2(TRIM_SETTLE + 1);

  typedef enum logic [1:0] {IDLE, FIRST, SECOND, TRIM_WAIT} state_t;

  state_t                 state;
  logic [5:0]             ones;
  logic [6:0]             search_code;
  logic [6:0]             search_span;
  logic                   search_busy;
  logic                   search_done;
  logic [11:0]            scaled_code;
  logic [COUNT_WIDTH-1:0] settle_words;

  rx_popcount #(.WIDTH(32)) count_ones (.bits(word), .count(ones));

  rx_density_search #(.WIDTH(7), .BITS(32), .WORDS(WORDS), .SETTLE(SETTLE)) search (
    .clk, .rst_n, .abort, .start(start || refine), .word_valid, .ones,
    .code(search_code), .span(search_span), .busy(search_busy), .done(search_done)
  );

  assign scaled_code = {5'b0, search_code} * 12'(NARROW_SIXTEENTHS);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      offset_code   <= 7'd64;
      hold          <= 1'b1;
      first_done    <= 1'b0;
      done          <= 1'b0;
      narrow        <= 1'b0;
      eye_span      <= '0;
      eye_threshold <= '0;
      settle_words  <= '0;
    end else if (abort) begin
      // the code and the last eye figures stay
      state      <= IDLE;
      hold       <= 1'b1;
      first_done <= 1'b0;
      done       <= 1'b0;
    end else if (start || refine) begin
      if (start)
        state <= FIRST;
      else
        state <= SECOND;
      hold       <= 1'b1;
      first_done <= first_done && !start;
      done       <= 1'b0;
    end else begin
      case (state)
        FIRST: begin
          offset_code <= search_code;
          if (search_done && !search_busy) begin
            state      <= IDLE;
            first_done <= 1'b1;
          end
        end
        SECOND: begin
          offset_code <= search_code;
          if (search_done && !search_busy) begin
            state         <= TRIM_WAIT;
            hold          <= 1'b0;
            eye_span      <= search_span;
            eye_threshold <= scaled_code[10:4];
            narrow        <= search_span < scaled_code[10:4];
            settle_words  <= '0;
          end
        end
        TRIM_WAIT: begin
          settle_words <= settle_words + COUNT_WIDTH'(1);
          if (settle_words == COUNT_WIDTH'(TRIM_SETTLE - 1)) begin
            state <= IDLE;
            done  <= 1'b1;
          end
        end
        default: ;
      endcase
    end
  end

endmodule
