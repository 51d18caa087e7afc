// Icarus reset test: unknown on every input, reset asserted with the clocks unknown and then running
`timescale 1ps/1ps
module rx_digital_reset;

  logic        clk_2g;
  logic        clk_500m;
  logic        rst_n;
  logic [7:0]  data;
  logic [3:0]  level;
  logic        up;
  logic        idle_req;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;

  logic [31:0] word;
  logic        word_valid;
  logic        ready;
  logic        weak_input_timeout;
  logic        train_timeout;
  logic [15:0] reg_rdata;
  logic [6:0]  offset_code;
  logic [4:0]  gain;
  logic [5:0]  weight;
  logic [4:0]  trim_even;
  logic [4:0]  trim_odd;
  logic [3:0]  sref;
  logic        en_bias;
  logic        en_fe;
  logic        en_eq;
  logic        en_clk;
  logic        hold;

  logic        clocks_on;
  integer      unknown_stopped;
  integer      unknown_running;

  rx_digital dut (.*);

  localparam int OUTPUT_BITS = 32 + 1 + 1 + 1 + 1 + 16 + 7 + 5 + 6 + 5 + 5 + 4 + 5;

  function automatic integer unknown_bits();
    logic [OUTPUT_BITS-1:0] outputs;
    integer count;
    outputs = {word, word_valid, ready, weak_input_timeout, train_timeout, reg_rdata, offset_code, gain,
               weight, trim_even, trim_odd, sref, en_bias, en_fe, en_eq, en_clk, hold};
    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        count = count + 1;
    return count;
  endfunction

  // clk_500m rises with every fourth clk_2g rising edge
  initial begin
    clk_2g   = 1'bx;
    clk_500m = 1'bx;
    wait (clocks_on);
    clk_2g   = 1'b0;
    clk_500m = 1'b0;
    forever begin
      for (int phase = 0; phase < 4; phase++) begin
        #250 clk_2g = 1'b1;
        if (phase == 0) clk_500m = 1'b1;
        if (phase == 2) clk_500m = 1'b0;
        #250 clk_2g = 1'b0;
      end
    end
  end

  initial begin
    clocks_on = 1'b0;
    rst_n     = 1'bx;
    data      = 'x;
    level     = 'x;
    up        = 1'bx;
    idle_req  = 1'bx;
    reg_addr  = 'x;
    reg_wdata = 'x;
    reg_we    = 1'bx;

    // everything unknown, then reset with the clocks still unknown
    #5000;
    rst_n = 1'b0;
    #1000;
    unknown_stopped = unknown_bits();

    // clocks running with unknown data, reset held
    clocks_on = 1'b1;
    #20000;
    unknown_running = unknown_bits();

    $display("unknown_with_clocks_unknown = %0d", unknown_stopped);
    $display("unknown_with_clocks_running = %0d", unknown_running);
    $display("reset_unknown_outputs = %0d", unknown_stopped + unknown_running);
    $finish;
  end

endmodule
