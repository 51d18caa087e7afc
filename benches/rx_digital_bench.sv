// cocotb wrapper: word clocks and the demux's byte stream around rx_digital
`timescale 1ps/1ps
module rx_digital_bench #(
  parameter int HALF_PS = 250
) (
  input  logic        rst_n,
  input  logic [31:0] model_data,
  input  logic [15:0] model_level,
  input  logic        up,
  input  logic        idle_req,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  input  logic        watch,
  output logic        clk_2g,
  output logic        clk_500m,
  output logic [31:0] word,
  output logic        word_valid,
  output logic        ready,
  output logic        weak_input_timeout,
  output logic        train_timeout,
  output logic [15:0] reg_rdata,
  output logic [6:0]  offset_code,
  output logic [4:0]  gain,
  output logic [5:0]  weight,
  output logic [4:0]  trim_even,
  output logic [4:0]  trim_odd,
  output logic [3:0]  sref,
  output logic        en_bias,
  output logic        en_fe,
  output logic        en_eq,
  output logic        en_clk,
  output logic        hold,
  output logic        watch_enables,
  output logic        watch_codes,
  output logic        watch_unknown,
  output logic [31:0] watch_words,
  output logic [31:0] watch_first
);

  logic [7:0]  data;
  logic [3:0]  level;
  logic [31:0] pending_data;
  logic [15:0] pending_level;

  rx_digital dut (.*);

  // The model's word is written at the falling edge of clk_500m (a clk_2g rising edge, phase 2) and
  // goes out a byte on each of the next four falling edges of clk_2g.
  initial begin
    clk_2g        = 1'b0;
    clk_500m      = 1'b0;
    data          = '0;
    level         = '0;
    pending_data  = '0;
    pending_level = '0;
    forever begin
      for (int phase = 0; phase < 4; phase++) begin
        #(HALF_PS) clk_2g = 1'b1;
        if (phase == 0) clk_500m = 1'b1;
        if (phase == 2) clk_500m = 1'b0;
        #(HALF_PS) clk_2g = 1'b0;
        if (phase == 2) begin
          pending_data  = model_data;
          pending_level = model_level;
        end
        data  = pending_data[8 * ((phase + 2) % 4) +: 8];
        level = pending_level[4 * ((phase + 2) % 4) +: 4];
      end
    end
  end

  // Idle watch. While watch is high, every falling edge of clk_500m (where the harness samples) is checked
  // here, so the harness can let long idle stretches run without a Python call a word. The flags are sticky
  // and watch_first holds the word of the first fault.
  logic [31:0] held_codes;
  logic [31:0] codes_now;
  logic        enables_now;
  logic        unknown_now;

  assign codes_now   = {offset_code, gain, weight, trim_even, trim_odd, sref};
  assign enables_now = (en_bias !== 1'b0) || (en_clk !== 1'b0) || (en_fe !== 1'b0) || (en_eq !== 1'b0)
                       || (ready !== 1'b0) || (hold !== 1'b1);
  assign unknown_now = $isunknown({codes_now, word, word_valid, reg_rdata, weak_input_timeout, train_timeout});

  initial begin
    watch_enables = 1'b0;
    watch_codes   = 1'b0;
    watch_unknown = 1'b0;
    watch_words   = '0;
    watch_first   = '0;
  end

  always @(negedge clk_500m) begin
    if (watch !== 1'b1) begin
      held_codes    <= codes_now;
      watch_enables <= 1'b0;
      watch_codes   <= 1'b0;
      watch_unknown <= 1'b0;
      watch_words   <= '0;
      watch_first   <= '0;
    end else begin
      watch_words <= watch_words + 32'd1;
      if (!(watch_enables || watch_codes || watch_unknown)
          && (enables_now || codes_now !== held_codes || unknown_now))
        watch_first <= watch_words;
      if (enables_now) watch_enables <= 1'b1;
      if (codes_now !== held_codes) watch_codes <= 1'b1;
      if (unknown_now) watch_unknown <= 1'b1;
    end
  end

endmodule
