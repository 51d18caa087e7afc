// Directed tests of the PRBS checker and the control register, with no model
`timescale 1ps/1ps
module rx_directed_bench;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [31:0] word = '0;
  logic        word_valid = 1'b1;
  logic        prbs31 = 1'b0;
  logic        restart = 1'b0;
  logic        clear_count = 1'b0;
  logic        locked;
  logic [15:0] error_count;
  logic [15:0] clean_words;

  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic        reg_idle, reg_prbs31, reg_rate_8g, retrain, clear_strobe;
  logic [3:0]  sref;

  // the stream's generator, one bit at a time, sr[0] the newest bit
  logic [30:0] sr = 31'h2a5f3c91;
  logic        stream31 = 1'b0;
  integer      checks = 0;
  integer      injected;

  rx_prbs_check prbs (
    .clk, .rst_n, .word, .word_valid, .prbs31, .restart, .clear_count, .locked, .error_count, .clean_words
  );

  rx_regs registers (
    .clk, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .idle(reg_idle), .prbs31(reg_prbs31), .rate_8g(reg_rate_8g), .retrain, .clear_count(clear_strobe), .sref,
    .ready(1'b0), .weak_input_timeout(1'b0), .train_timeout(1'b0), .check_locked(1'b0), .awake(1'b0),
    .phase(4'd0), .round(2'd0), .offset_code(7'd0), .gain(5'd0), .weight(6'd0), .trim_even(5'd0),
    .trim_odd(5'd0), .error_count(16'd0), .clean_words(16'd0), .train_words(16'd0), .eye_span(7'd0),
    .eye_threshold(7'd0), .slope_reading(4'd0)
  );

  always #1000 clk = ~clk;

  function automatic logic [31:0] next_word();
    logic [31:0] bits;
    logic        bit_now;
    for (int i = 0; i < 32; i++) begin
      bit_now = stream31 ? sr[30] ^ sr[27] : sr[6] ^ sr[5];
      sr      = {sr[29:0], bit_now};
      bits[i] = bit_now;
    end
    return bits;
  endfunction

  // count bits set at positions start, start + 3, ... (distinct, as 3 and 32 are coprime)
  function automatic logic [31:0] flips(input int count, input int start);
    logic [31:0] mask = '0;
    for (int j = 0; j < count; j++)
      mask[(start + 3 * j) % 32] = 1'b1;
    return mask;
  endfunction

  // The next word of the stream, with the given bits wrong, taken on the next rising edge. Restart and
  // clear go with a word, so the checker never sees a word twice.
  task automatic send(input logic [31:0] wrong, input logic restart_now = 1'b0, input logic clear_now = 1'b0);
    @(negedge clk);
    word        = next_word() ^ wrong;
    restart     = restart_now;
    clear_count = clear_now;
    @(posedge clk);
    #1;
    restart     = 1'b0;
    clear_count = 1'b0;
  endtask

  task automatic clean(input int words);
    repeat (words) send('0);
  endtask

  task automatic check(input string name, input integer expected, input integer got);
    checks = checks + 1;
    $display("check %s %s expected=%0d got=%0d", name, (expected == got) ? "pass" : "fail", expected, got);
  endtask

  task automatic start_over(input logic pattern);
    stream31 = pattern;
    prbs31   = pattern;
    send('0, 1'b1);
  endtask

  // restart with one wrong bit in the seed word (position 0 to 31) or in the trial word (32 to 63)
  task automatic seed_errors(input logic pattern, input string name);
    integer bad;
    bad = 0;
    for (int position = 0; position < 64; position++) begin
      start_over(pattern);
      send(position < 32 ? 32'(1) << position : '0);
      send(position >= 32 ? 32'(1) << (position - 32) : '0);
      clean(4);
      if (!locked || error_count != 0)
        bad = bad + 1;
      clean(16);
      if (!locked || error_count != 0)
        bad = bad + 1;
    end
    check(name, 0, bad);
  endtask

  task automatic write_control(input logic [15:0] value, output integer retrains, output integer clears);
    @(negedge clk);
    reg_addr  = 4'd0;
    reg_wdata = value;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we    = 1'b0;
    retrains  = retrain;
    clears    = clear_strobe;
    @(negedge clk);
    retrains  = retrains + retrain;
    clears    = clears + clear_strobe;
  endtask

  initial begin
    integer retrains;
    integer clears;

    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // lock from a restart
    for (int pattern = 0; pattern < 2; pattern++) begin
      start_over(pattern[0]);
      clean(3);
      check(pattern ? "lock_prbs31" : "lock_prbs7", 1, locked);
      clean(100);
      check(pattern ? "clean_prbs31" : "clean_prbs7", 0, error_count);
    end

    // injected errors: words of 1 to 8 errors, one word of 12, then two heavy words in a row
    for (int pattern = 0; pattern < 2; pattern++) begin
      start_over(pattern[0]);
      clean(8);
      send(flips(1, 0));  clean(5);
      send(flips(1, 31)); clean(1);
      send(flips(2, 4));  clean(7);
      send(flips(3, 9));  clean(2);
      send(flips(5, 17)); clean(3);
      send(flips(8, 1));  send(flips(8, 2));  clean(4);
      send(flips(12, 5)); clean(4);
      send(flips(10, 6)); send(flips(16, 7)); clean(4);
      injected = 1 + 1 + 2 + 3 + 5 + 8 + 8 + 12 + 10 + 16;
      check(pattern ? "count_prbs31" : "count_prbs7", injected, error_count);
      check(pattern ? "count_lock_prbs31" : "count_lock_prbs7", 1, locked);
    end

    // three heavy words in a row lose the lock, which comes back within four words
    send(flips(12, 0)); send(flips(12, 1)); send(flips(12, 2));
    clean(5);
    check("lock_loss_count", injected + 36, error_count);
    check("lock_loss_relock", 1, locked);
    clean(20);
    check("lock_loss_clean", injected + 36, error_count);

    // clear, then count again from zero
    send('0, 1'b0, 1'b1);
    check("clear", 0, error_count);
    send(flips(3, 11)); clean(3);
    check("count_after_clear", 3, error_count);

    // saturation at 65535: two words of 32 errors and one of 8, which keeps the lock
    for (int k = 0; k < 2740; k++) begin
      send('1);
      send('1);
      send(flips(8, k % 32));
    end
    clean(3);
    check("saturation", 16'hffff, error_count);
    send(flips(8, 3)); clean(3);
    check("saturation_held", 16'hffff, error_count);
    check("saturation_lock", 1, locked);

    // pattern switch of stream and checker on the same word: no burst, lock within four words
    start_over(1'b0);
    clean(8);
    send('0, 1'b0, 1'b1);
    stream31 = 1'b1;
    prbs31   = 1'b1;
    clean(4);
    check("switch_relock", 1, locked);
    clean(40);
    check("switch_no_burst", 0, error_count);
    send(flips(5, 2)); clean(3);
    check("switch_count", 5, error_count);

    // checker on PRBS7 against a PRBS31 stream: it must not lock
    begin
      integer locked_words;
      locked_words = 0;
      prbs31 = 1'b0;
      for (int k = 0; k < 64; k++) begin
        send('0);
        locked_words = locked_words + locked;
      end
      check("wrong_pattern_unlocked", 0, locked_words);
      check("wrong_pattern_count", 5, error_count);
    end

    // one wrong bit in the loaded or the trial word costs a reload, never a count
    seed_errors(1'b0, "seed_prbs7");
    seed_errors(1'b1, "seed_prbs31");

    // control register: the strobes leave the other fields and last one clock
    write_control(16'h0002, retrains, clears);
    check("control_prbs31", 1, reg_prbs31);
    write_control(16'h0100, retrains, clears);
    check("retrain_strobe", 1, retrains);
    check("retrain_keeps_prbs31", 1, reg_prbs31);
    write_control(16'h0200, retrains, clears);
    check("clear_strobe", 1, clears);
    check("clear_keeps_prbs31", 1, reg_prbs31);
    write_control(16'h0005, retrains, clears);
    check("control_fields", 3'b101, {reg_rate_8g, reg_prbs31, reg_idle});
    check("control_no_strobe", 0, retrains + clears);

    $display("checks done %0d", checks);
    $finish;
  end

endmodule
