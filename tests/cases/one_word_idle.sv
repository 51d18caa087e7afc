// One-word idle through the control register of an untrained rx_digital, then 200 words
`timescale 1ps/1ps
module one_word_idle;

  logic        rst_n = 1'b0;
  logic        clk_2g = 1'b0;
  logic        clk_500m = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;

  wire         word_valid, ready, weak_input_timeout, train_timeout;
  wire [31:0]  word;
  wire [15:0]  reg_rdata;
  wire [6:0]   offset_code;
  wire [4:0]   gain, trim_even, trim_odd;
  wire [5:0]   weight;
  wire [3:0]   sref;
  wire         en_bias, en_fe, en_eq, en_clk, hold;

  integer      asleep = 0;
  integer      awake_at = -1;
  integer      timeout_at = -1;

  rx_digital dut (.clk_2g, .clk_500m, .rst_n, .data(8'h00), .level(4'h0), .up(1'b0), .idle_req(1'b0),
                  .reg_addr, .reg_wdata, .reg_we, .word, .word_valid, .ready, .weak_input_timeout,
                  .train_timeout, .reg_rdata, .offset_code, .gain, .weight, .trim_even, .trim_odd, .sref,
                  .en_bias, .en_fe, .en_eq, .en_clk, .hold);

  initial forever begin
    for (int phase = 0; phase < 4; phase++) begin
      #250 clk_2g = 1'b1;
      if (phase == 0) clk_500m = 1'b1;
      if (phase == 2) clk_500m = 1'b0;
      #250 clk_2g = 1'b0;
    end
  end

  initial begin
    repeat (4) @(negedge clk_500m);
    rst_n = 1'b1;
    repeat (60) @(negedge clk_500m);

    // 0x0001, then 0x0000 on the next edge
    reg_we    = 1'b1;
    reg_wdata = 16'h0001;
    @(negedge clk_500m);
    reg_wdata = 16'h0000;
    @(negedge clk_500m);
    reg_we    = 1'b0;

    for (int k = 0; k < 200; k++) begin
      @(negedge clk_500m);
      if (!en_bias && !en_eq) asleep = 1;
      if (asleep && awake_at < 0 && en_bias && en_clk && en_fe && en_eq) awake_at = k;
      if (train_timeout && timeout_at < 0) timeout_at = k;
    end
    $display("idle asleep=%0d awake_at=%0d timeout_at=%0d", asleep, awake_at, timeout_at);
    $finish;
  end

endmodule
