// Logic of the receive slice: gearbox, PRBS checker, training loops and sequencer, idle and wake,
// and the register block. Everything but the gearbox's capture runs on clk_500m.
module rx_digital #(
  parameter int SREF_BITS = 4
) (
  input  logic        clk_2g,
  input  logic        clk_500m,
  input  logic        rst_n,
  input  logic [7:0]  data,
  input  logic [3:0]  level,
  input  logic        up,
  input  logic        idle_req,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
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
  output logic [SREF_BITS-1:0] sref,
  output logic        en_bias,
  output logic        en_fe,
  output logic        en_eq,
  output logic        en_clk,
  output logic        hold
);

  logic [1:0]  reset_2g;
  logic [1:0]  reset_500m;
  logic        rst_2g_n;
  logic        rst_500m_n;
  logic [1:0]  idle_sync;
  logic        idle;

  logic [15:0] word_level;
  logic        locked;
  logic [15:0] error_count;
  logic [15:0] clean_words;

  logic        reg_idle;
  logic        prbs31;
  logic        rate_8g;
  logic        retrain;
  logic        clear_count;

  logic        awake;
  logic        abort;
  logic        hold_request;

  logic        offset_start;
  logic        offset_refine;
  logic        offset_first_done;
  logic        offset_hold;
  logic        offset_done;
  logic        eye_narrow;
  logic [6:0]  eye_span;
  logic [6:0]  eye_threshold;
  logic        trim_start;
  logic        trim_done;
  logic        gain_load;
  logic [4:0]  gain_value;
  logic        gain_start;
  logic        gain_done;
  logic        gain_pushed_top;
  logic        weight_load;
  logic [5:0]  weight_value;
  logic        slope_start;
  logic        slope_done;
  logic        slope_pushed_top;
  logic [SREF_BITS-1:0] sref_held;
  logic [SREF_BITS-1:0] slope_reading;
  logic        check_restart;
  logic [3:0]  phase;
  logic [1:0]  round;
  logic [15:0] train_words;

  // reset: asynchronous assert, release on each clock
  always_ff @(posedge clk_2g or negedge rst_n) begin
    if (!rst_n)
      reset_2g <= '0;
    else
      reset_2g <= {reset_2g[0], 1'b1};
  end

  always_ff @(posedge clk_500m or negedge rst_n) begin
    if (!rst_n)
      reset_500m <= '0;
    else
      reset_500m <= {reset_500m[0], 1'b1};
  end

  assign rst_2g_n   = reset_2g[1];
  assign rst_500m_n = reset_500m[1];

  // idle request from the core
  always_ff @(posedge clk_500m or negedge rst_500m_n) begin
    if (!rst_500m_n)
      idle_sync <= '0;
    else
      idle_sync <= {idle_sync[0], idle_req};
  end

  assign idle = idle_sync[1] || reg_idle;

  rx_gearbox gearbox (
    .clk_2g, .clk_500m, .rst_2g_n, .rst_500m_n, .data, .level,
    .slicers_on(en_clk), .word, .word_level, .word_valid
  );

  rx_prbs_check prbs_check (
    .clk(clk_500m), .rst_n(rst_500m_n), .word, .word_valid, .prbs31,
    .restart(check_restart), .clear_count, .locked, .error_count, .clean_words
  );

  rx_offset_search offset_search (
    .clk(clk_500m), .rst_n(rst_500m_n), .abort, .start(offset_start), .refine(offset_refine), .word,
    .word_valid, .offset_code, .hold(offset_hold), .first_done(offset_first_done), .done(offset_done),
    .narrow(eye_narrow), .eye_span, .eye_threshold
  );

  rx_trim_train trim_train (
    .clk(clk_500m), .rst_n(rst_500m_n), .abort, .start(trim_start), .word, .word_valid,
    .trim_even, .trim_odd, .done(trim_done)
  );

  rx_gain_loop gain_loop (
    .clk(clk_500m), .rst_n(rst_500m_n), .abort, .load(gain_load), .load_value(gain_value),
    .start(gain_start), .word, .word_level, .word_valid,
    .gain, .pass_done(gain_done), .pushed_top(gain_pushed_top)
  );

  rx_slope_loop #(.SREF_BITS(SREF_BITS)) slope_loop (
    .clk(clk_500m), .rst_n(rst_500m_n), .abort, .load(weight_load), .load_value(weight_value),
    .start(slope_start), .up, .word_valid, .sref_held,
    .weight, .sref, .reading(slope_reading), .pass_done(slope_done),
    .pushed_top(slope_pushed_top)
  );

  rx_sequencer #(.SREF_BITS(SREF_BITS)) sequencer (
    .clk(clk_500m), .rst_n(rst_500m_n), .idle, .awake, .retrain, .abort,
    .offset_start, .offset_refine, .offset_hold, .offset_first_done, .offset_done, .trim_start, .trim_done,
    .gain_load, .gain_value, .gain_start, .gain, .gain_done, .gain_pushed_top, .eye_narrow,
    .weight_load, .weight_value, .slope_start, .weight, .slope_done,
    .check_restart, .check_locked(locked), .clean_words,
    .phase, .round, .hold_request, .ready, .weak_input_timeout, .train_timeout, .train_words
  );

  rx_power_fsm power (
    .clk(clk_500m), .rst_n(rst_500m_n), .idle, .hold_request,
    .en_bias, .en_clk, .en_fe, .en_eq, .hold, .awake
  );

  rx_regs #(.SREF_BITS(SREF_BITS)) registers (
    .clk(clk_500m), .rst_n(rst_500m_n), .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .idle(reg_idle), .prbs31, .rate_8g, .retrain, .clear_count, .sref(sref_held),
    .ready, .weak_input_timeout, .train_timeout, .check_locked(locked), .awake, .phase, .round,
    .offset_code, .gain, .weight, .trim_even, .trim_odd, .error_count, .clean_words, .train_words,
    .eye_span, .eye_threshold, .slope_reading
  );

endmodule
