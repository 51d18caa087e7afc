// Trains each data slicer's 5-bit trim on its own ones density, the even bits for the ck0 slicer and
// the odd bits for the ck180 slicer, both at once. The sequencer sets gain and weight to 0 first, so
// ISI and noise spread the slicer input about the eye's centre and a density of one half marks it.
// The searches run on an offset-binary code; trim bit 4 is the sign, 1 moving the trip point up.
module rx_trim_train #(
  parameter int WORDS  = 24,
  parameter int SETTLE = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        abort,
  input  logic        start,
  input  logic [31:0] word,
  input  logic        word_valid,
  output logic [4:0]  trim_even,
  output logic [4:0]  trim_odd,
  output logic        done
);

  logic [4:0] ones_even;
  logic [4:0] ones_odd;
  logic [4:0] code_even;
  logic [4:0] code_odd;
  logic       busy_even;
  logic       busy_odd;
  logic       done_even;
  logic       done_odd;
  logic       running;

  logic [15:0] even_bits;
  logic [15:0] odd_bits;

  for (genvar i = 0; i < 16; i++) begin : split
    assign even_bits[i] = word[2*i];
    assign odd_bits[i]  = word[2*i+1];
  end

  rx_popcount #(.WIDTH(16)) count_even (.bits(even_bits), .count(ones_even));
  rx_popcount #(.WIDTH(16)) count_odd (.bits(odd_bits), .count(ones_odd));

  rx_density_search #(.WIDTH(5), .BITS(16), .WORDS(WORDS), .SETTLE(SETTLE)) search_even (
    .clk, .rst_n, .abort, .start, .word_valid, .ones(ones_even),
    .code(code_even), .span(), .busy(busy_even), .done(done_even)
  );

  rx_density_search #(.WIDTH(5), .BITS(16), .WORDS(WORDS), .SETTLE(SETTLE)) search_odd (
    .clk, .rst_n, .abort, .start, .word_valid, .ones(ones_odd),
    .code(code_odd), .span(), .busy(busy_odd), .done(done_odd)
  );

  // offset binary 0..31 (-16..+15, -16 taken as -15) to sign and magnitude
  function automatic logic [4:0] sign_magnitude(input logic [4:0] code);
    if (code[4])
      return {1'b1, code[3:0]};
    else if (code == 5'd0)
      return 5'b0_1111;
    else
      return {1'b0, 4'(5'd16 - code)};
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_even <= '0;
      trim_odd  <= '0;
      running   <= 1'b0;
      done      <= 1'b0;
    end else if (abort) begin
      running <= 1'b0;
      done    <= 1'b0;
    end else if (start) begin
      running <= 1'b1;
      done    <= 1'b0;
    end else if (running) begin
      trim_even <= sign_magnitude(code_even);
      trim_odd  <= sign_magnitude(code_odd);
      if (done_even && done_odd && !busy_even && !busy_odd) begin
        running <= 1'b0;
        done    <= 1'b1;
      end
    end
  end

endmodule
