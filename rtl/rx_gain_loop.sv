// VGA gain loop on the level slicer. Only even bits that are a 1 after two 1s count, so the level
// is that of a settled 1 and the ISI of a slow edge does not pull the gain. A level bit of 1 means
// the input is above the 150 mV target. After each block of 16 words the majority of counted bits
// steps the gain down (above) or up (below); a tie leaves it. The decision is registered, so the
// gain moves one word after the block ends, on the first of the skipped words.
module rx_gain_loop #(
  parameter int BLOCK = 16,
  parameter int SKIP  = 3,
  parameter int LIMIT = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        abort,
  input  logic        load,
  input  logic [4:0]  load_value,
  input  logic        start,
  input  logic [31:0] word,
  input  logic [15:0] word_level,
  input  logic        word_valid,
  output logic [4:0]  gain,
  output logic        pass_done,
  output logic        pushed_top
);

  localparam int WORD_WIDTH = $clog2(BLOCK + SKIP + 1);

  logic [1:0]            previous;
  logic [33:0]           stream;
  logic [15:0]           settled;
  logic [4:0]            counted;
  logic [4:0]            counted_above;
  logic [10:0]           total;
  logic [10:0]           above;
  logic [10:0]           total_now;
  logic [10:0]           above_now;
  logic [WORD_WIDTH-1:0] words;
  logic                  active;
  logic                  decide;
  logic                  step_up;
  logic                  decide_taken;
  logic                  step_up_taken;

  // bits in time order across the word boundary, the two newest bits of the last word first
  assign stream = {word, previous};

  // even bits that are a 1 after two 1s
  for (genvar k = 0; k < 16; k++) begin : settled_ones
    assign settled[k] = stream[2*k+2] && stream[2*k+1] && stream[2*k];
  end

  rx_popcount #(.WIDTH(16)) count_settled (.bits(settled), .count(counted));
  rx_popcount #(.WIDTH(16)) count_above (.bits(settled & word_level), .count(counted_above));

  // block sums with this word
  assign total_now = total + ((words >= WORD_WIDTH'(SKIP)) ? {6'b0, counted} : 11'd0);
  assign above_now = above + ((words >= WORD_WIDTH'(SKIP)) ? {6'b0, counted_above} : 11'd0);

  assign decide  = active && word_valid && words == WORD_WIDTH'(SKIP + BLOCK - 1) && total_now != '0
                   && (above_now << 1) != total_now;
  assign step_up = (above_now << 1) < total_now;

  // A decision of the last word of a pass that a restart or an abort ends is dropped.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      decide_taken  <= 1'b0;
      step_up_taken <= 1'b0;
    end else begin
      decide_taken  <= decide && !start && !abort;
      step_up_taken <= step_up;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= '0;
      total    <= '0;
      above    <= '0;
      words    <= '0;
    end else begin
      if (word_valid)
        previous <= word[31:30];

      if (start || abort || !active) begin
        total <= '0;
        above <= '0;
        words <= '0;
      end else if (word_valid) begin
        // skip the words still made with the previous code
        total <= total_now;
        above <= above_now;
        words <= words + WORD_WIDTH'(1);
        if (words == WORD_WIDTH'(SKIP + BLOCK - 1)) begin
          total <= '0;
          above <= '0;
          words <= '0;
        end
      end
    end
  end

  rx_code_stepper #(.WIDTH(5), .LIMIT(LIMIT)) stepper (
    .clk, .rst_n, .abort, .load, .load_value, .start, .decide(decide_taken), .step_up(step_up_taken),
    .code(gain), .active, .pass_done, .pushed_top
  );

endmodule
