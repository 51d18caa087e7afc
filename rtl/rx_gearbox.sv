// Gearbox from the demux's 8-bit words at clk_2g to 32-bit words at clk_500m. The level bits travel
// beside their data bits, four a cycle into sixteen. clk_500m rises with every fourth clk_2g edge, so
// the word register takes the last four bytes captured before that edge. Which byte of the stream
// starts a word is fixed by the dividers' power-up state and does not matter to the checker or the
// loops, which read the stream across word boundaries.
module rx_gearbox (
  input  logic        clk_2g,
  input  logic        clk_500m,
  input  logic        rst_2g_n,
  input  logic        rst_500m_n,
  input  logic [7:0]  data,
  input  logic [3:0]  level,
  input  logic        slicers_on,
  output logic [31:0] word,
  output logic [15:0] word_level,
  output logic        word_valid
);

  logic [31:0] data_shift;
  logic [15:0] level_shift;
  logic [1:0]  fill;

  // capture at 2 GHz, newest byte on top
  always_ff @(posedge clk_2g or negedge rst_2g_n) begin
    if (!rst_2g_n) begin
      data_shift  <= '0;
      level_shift <= '0;
    end else begin
      data_shift  <= {data, data_shift[31:8]};
      level_shift <= {level, level_shift[15:4]};
    end
  end

  // The shift register changes on the same clk_2g edge that clk_500m follows by 17 to 28 ps, so
  // this is a one-cycle path of clk_2g whose hold the flow must close with that skew.
  always_ff @(posedge clk_500m or negedge rst_500m_n) begin
    if (!rst_500m_n) begin
      word       <= '0;
      word_level <= '0;
      fill       <= '0;
      word_valid <= 1'b0;
    end else begin
      word       <= data_shift;
      word_level <= level_shift;
      if (!slicers_on)
        fill <= '0;
      else if (fill != 2'd3)
        fill <= fill + 2'd1;
      word_valid <= slicers_on && fill == 2'd3;
    end
  end

endmodule
