// Idle watch of the cocotb wrapper: a quiet stretch, then a code moved, then an enable raised
`timescale 1ps/1ps
module idle_watch;

  logic        rst_n = 1'b0;
  logic [31:0] model_data = '0;
  logic [15:0] model_level = '0;
  logic        up = 1'b0;
  logic        idle_req = 1'b1;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic        watch = 1'b0;

  wire         clk_2g, clk_500m, word_valid, ready, weak_input_timeout, train_timeout;
  wire [31:0]  word;
  wire [15:0]  reg_rdata;
  wire [6:0]   offset_code;
  wire [4:0]   gain, trim_even, trim_odd;
  wire [5:0]   weight;
  wire [3:0]   sref;
  wire         en_bias, en_fe, en_eq, en_clk, hold;
  wire         watch_enables, watch_codes, watch_unknown;
  wire [31:0]  watch_words, watch_first;

  rx_digital_bench bench (.*);

  task automatic report(input string name);
    $display("%s enables=%0d codes=%0d unknown=%0d words=%0d first=%0d", name, watch_enables, watch_codes,
             watch_unknown, watch_words, watch_first);
  endtask

  initial begin
    repeat (8) @(negedge clk_500m);
    watch = 1'b1;
    repeat (20) @(negedge clk_500m);
    #1 report("quiet");

    force bench.gain = ~bench.dut.gain;
    @(negedge clk_500m);
    release bench.gain;
    repeat (4) @(negedge clk_500m);
    #1 report("code");

    watch = 1'b0;
    repeat (2) @(negedge clk_500m);
    watch = 1'b1;
    repeat (6) @(negedge clk_500m);
    force bench.en_bias = 1'b1;
    @(negedge clk_500m);
    release bench.en_bias;
    @(negedge clk_500m);
    #1 report("enable");
    $finish;
  end

endmodule
