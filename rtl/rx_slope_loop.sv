// CTLE weight loop on slope_det's decision, taken once a word. After each block of words the
// majority of up decisions (edges too slow) steps the weight up by one, and a majority of downs
// steps it down; a tie leaves it.
module rx_slope_loop #(
  parameter int BLOCK = 16,
  parameter int SKIP  = 3,
  parameter int LIMIT = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       abort,
  input  logic       load,
  input  logic [5:0] load_value,
  input  logic       start,
  input  logic       up,
  input  logic       word_valid,
  output logic [5:0] weight,
  output logic       pass_done,
  output logic       pushed_top
);

  localparam int WORD_WIDTH = $clog2(BLOCK + SKIP + 1);
  localparam int UP_WIDTH   = $clog2(BLOCK + 1) + 1;

  logic                  up_taken;
  logic [UP_WIDTH-1:0]   ups;
  logic [UP_WIDTH-1:0]   ups_now;
  logic [WORD_WIDTH-1:0] words;
  logic                  active;
  logic                  decide;
  logic                  step_up;

  // up holds for the word and is taken on the rising edge of clk_500m
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      up_taken <= 1'b0;
    else
      up_taken <= up;
  end

  assign ups_now = ups + UP_WIDTH'(words >= WORD_WIDTH'(SKIP) && up_taken);
  assign decide  = active && word_valid && words == WORD_WIDTH'(SKIP + BLOCK - 1)
                   && (ups_now << 1) != UP_WIDTH'(BLOCK);
  assign step_up = (ups_now << 1) > UP_WIDTH'(BLOCK);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ups   <= '0;
      words <= '0;
    end else if (start || abort || !active) begin
      ups   <= '0;
      words <= '0;
    end else if (word_valid) begin
      ups   <= ups_now;
      words <= words + WORD_WIDTH'(1);
      if (words == WORD_WIDTH'(SKIP + BLOCK - 1)) begin
        ups   <= '0;
        words <= '0;
      end
    end
  end

  rx_code_stepper #(.WIDTH(6), .LIMIT(LIMIT)) stepper (
    .clk, .rst_n, .abort, .load, .load_value, .start, .decide, .step_up,
    .code(weight), .active, .pass_done, .pushed_top
  );

endmodule
