// Training sequencer. After power-up it runs the offset search with the trim loop held, trains the
// slicer trims at gain and weight 0, repeats the offset search with the trims in place and releases
// the trim loop, then alternates gain passes and knee passes of the weight, each with the other code
// frozen, until a round moves neither code (three rounds at most), and checks 256 words of PRBS.
// Each phase has a time-out in words, and only the last gain pass can end training in the weak-input
// flag. A wake keeps the trained codes. Entering POWER, TIMEOUT or WEAK aborts every search and loop,
// so none of them moves a code after its phase.
module rx_sequencer #(
  parameter int POWER_TIMEOUT   = 64,
  parameter int OFFSET_TIMEOUT  = 512,
  parameter int TRIM_TIMEOUT    = 512,
  // the refining search (294 words) and the trim settle (1024)
  parameter int REFINE_TIMEOUT  = 1536,
  parameter int GAIN_TIMEOUT    = 1024,
  // sixteen readings of the knee pass at 8 words a search bit, and a word for each compare
  parameter int SREF_BITS       = 4,
  parameter int SLOPE_TIMEOUT   = 16 * (8 * SREF_BITS + 1) + 64,
  parameter int CHECK_WORDS     = 256,
  parameter int RECHECK_TIMEOUT = 512,
  parameter int ROUNDS          = 3,
  parameter int CLEAN_WORDS     = 16,
  parameter logic [4:0] SEARCH_GAIN = 5'd31,
  parameter logic [4:0] START_GAIN  = 5'd16,
  parameter logic [5:0] MID_WEIGHT  = 6'd32,
  parameter logic [5:0] GAIN_WEIGHT = 6'd8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        idle,
  input  logic        awake,
  input  logic        retrain,

  output logic        abort,

  output logic        offset_start,
  output logic        offset_refine,
  input  logic        offset_hold,
  input  logic        offset_first_done,
  input  logic        offset_done,
  output logic        trim_start,
  input  logic        trim_done,

  output logic        gain_load,
  output logic [4:0]  gain_value,
  output logic        gain_start,
  input  logic [4:0]  gain,
  input  logic        gain_done,
  input  logic        gain_pushed_top,
  input  logic        eye_narrow,

  output logic        weight_load,
  output logic [5:0]  weight_value,
  output logic        slope_start,
  input  logic [5:0]  weight,
  input  logic        slope_done,

  output logic        check_restart,
  input  logic        check_locked,
  input  logic [15:0] clean_words,

  output logic [3:0]  phase,
  output logic [1:0]  round,
  output logic        hold_request,
  output logic        ready,
  output logic        weak_input_timeout,
  output logic        train_timeout,
  output logic [15:0] train_words
);

  typedef enum logic [3:0] {
    POWER   = 4'd0,
    OFFSET  = 4'd1,
    TRIM    = 4'd2,
    GAIN    = 4'd3,
    SLOPE   = 4'd4,
    CHECK   = 4'd5,
    READY   = 4'd6,
    WEAK    = 4'd7,
    TIMEOUT = 4'd8,
    SLEEP   = 4'd9,
    RECHECK = 4'd10,
    REFINE  = 4'd11
  } state_t;

  state_t      state;
  logic [10:0] phase_words;
  logic [4:0]  pass_gain;
  logic [5:0]  pass_weight;
  logic        gain_moved;
  logic        last_pushed_top;
  logic        counting;
  logic [10:0] limit;

  assign phase = state;

  // registered by the power machine, together with its own hold
  assign hold_request = state == POWER || state == OFFSET || state == TRIM || (state == REFINE && offset_hold);

  // time-out of the present phase
  always_comb begin
    case (state)
      OFFSET:  limit = 11'(OFFSET_TIMEOUT);
      TRIM:    limit = 11'(TRIM_TIMEOUT);
      REFINE:  limit = 11'(REFINE_TIMEOUT);
      GAIN:    limit = 11'(GAIN_TIMEOUT);
      SLOPE:   limit = 11'(SLOPE_TIMEOUT);
      CHECK:   limit = 11'(CHECK_WORDS);
      RECHECK: limit = 11'(RECHECK_TIMEOUT);
      default: limit = 11'h7ff;
    endcase
  end

  // a code moved if it ended more than one step from where the pass began
  function automatic logic moved(input logic [5:0] first, input logic [5:0] last);
    return (last > first) ? (last - first > 6'd1) : (first - last > 6'd1);
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state              <= POWER;
      phase_words        <= '0;
      round              <= '0;
      ready              <= 1'b0;
      abort              <= 1'b0;
      pass_gain          <= '0;
      pass_weight        <= '0;
      gain_moved         <= 1'b0;
      last_pushed_top    <= 1'b0;
      weak_input_timeout <= 1'b0;
      train_timeout      <= 1'b0;
      counting           <= 1'b1;
      train_words        <= '0;
      offset_start       <= 1'b0;
      offset_refine      <= 1'b0;
      trim_start         <= 1'b0;
      gain_load          <= 1'b0;
      gain_value         <= START_GAIN;
      gain_start         <= 1'b0;
      weight_load        <= 1'b0;
      weight_value       <= MID_WEIGHT;
      slope_start        <= 1'b0;
      check_restart      <= 1'b0;
    end else begin
      abort         <= 1'b0;
      offset_start  <= 1'b0;
      offset_refine <= 1'b0;
      trim_start    <= 1'b0;
      gain_load     <= 1'b0;
      gain_start    <= 1'b0;
      weight_load   <= 1'b0;
      slope_start   <= 1'b0;
      check_restart <= 1'b0;

      // words from the start of training to ready
      if (counting && train_words != 16'hffff)
        train_words <= train_words + 16'd1;

      // words in the present phase, whether or not the slicers deliver them
      if (phase_words != 11'h7ff)
        phase_words <= phase_words + 11'd1;

      if (retrain) begin
        state              <= POWER;
        phase_words        <= '0;
        abort              <= 1'b1;
        ready              <= 1'b0;
        weak_input_timeout <= 1'b0;
        train_timeout      <= 1'b0;
        counting           <= 1'b1;
        train_words        <= '0;
      end else if (!awake) begin
        // Asleep: a trained slice keeps its codes, an untrained one starts again on wake. Once idle is
        // released the power machine must wake the slice within POWER_TIMEOUT words.
        ready <= 1'b0;
        if (state == WEAK || state == TIMEOUT) begin
          ;
        end else if (!idle && phase_words >= 11'(POWER_TIMEOUT) && (state == POWER || state == SLEEP)) begin
          state         <= TIMEOUT;
          abort         <= 1'b1;
          train_timeout <= 1'b1;
          counting      <= 1'b0;
        end else begin
          if (idle || (state != POWER && state != SLEEP))
            phase_words <= '0;
          if (state == READY || state == SLEEP || state == RECHECK) begin
            state <= SLEEP;
          end else begin
            state <= POWER;
            abort <= 1'b1;
          end
        end
      end else if (phase_words >= limit && (state == OFFSET || state == TRIM || state == REFINE || state == GAIN
                                          || state == SLOPE || state == RECHECK)) begin
        state         <= TIMEOUT;
        abort         <= 1'b1;
        train_timeout <= 1'b1;
        counting      <= 1'b0;
      end else begin
        case (state)
          POWER: begin
            state        <= OFFSET;
            phase_words  <= '0;
            offset_start <= 1'b1;
            gain_load    <= 1'b1;
            gain_value   <= SEARCH_GAIN;
            weight_load  <= 1'b1;
            weight_value <= MID_WEIGHT;
          end

          OFFSET: if (offset_first_done && !offset_start) begin
            state        <= TRIM;
            phase_words  <= '0;
            trim_start   <= 1'b1;
            gain_load    <= 1'b1;
            gain_value   <= '0;
            weight_load  <= 1'b1;
            weight_value <= '0;
          end

          TRIM: if (trim_done && !trim_start) begin
            state         <= REFINE;
            phase_words   <= '0;
            offset_refine <= 1'b1;
            gain_load     <= 1'b1;
            gain_value    <= SEARCH_GAIN;
            weight_load   <= 1'b1;
            weight_value  <= MID_WEIGHT;
          end

          // The first gain pass runs low on the knee's path. At weight 32 it left the gain lower than the
          // knee's first steps want, and the knee then read the top sref code up to weight 20 (tt_25c model).
          REFINE: if (offset_done && !offset_refine) begin
            state        <= GAIN;
            phase_words  <= '0;
            round        <= 2'd1;
            gain_load    <= 1'b1;
            gain_value   <= START_GAIN;
            weight_load  <= 1'b1;
            weight_value <= GAIN_WEIGHT;
            gain_start   <= 1'b1;
            pass_gain    <= START_GAIN;
          end

          GAIN: if (gain_done && !gain_start) begin
            state           <= SLOPE;
            phase_words     <= '0;
            gain_moved      <= moved({1'b0, pass_gain}, {1'b0, gain});
            last_pushed_top <= gain_pushed_top;
            slope_start     <= 1'b1;
            pass_weight     <= weight;
          end

          SLOPE: if (slope_done && !slope_start) begin
            phase_words <= '0;
            if ((!gain_moved && !moved(pass_weight, weight)) || round == 2'(ROUNDS)) begin
              // out of VGA range on an eye that spanned fewer than NARROW offset codes at the top gain
              if (last_pushed_top && eye_narrow) begin
                state              <= WEAK;
                abort              <= 1'b1;
                weak_input_timeout <= 1'b1;
                counting           <= 1'b0;
              end else begin
                state         <= CHECK;
                check_restart <= 1'b1;
              end
            end else begin
              state      <= GAIN;
              round      <= round + 2'd1;
              gain_start <= 1'b1;
              pass_gain  <= gain;
            end
          end

          // the last 16 of the 256 words must be clean
          CHECK: if (phase_words >= limit) begin
            phase_words <= '0;
            if (check_locked && clean_words >= 16'(CLEAN_WORDS)) begin
              state    <= READY;
              ready    <= 1'b1;
              counting <= 1'b0;
            end else begin
              state         <= TIMEOUT;
              abort         <= 1'b1;
              train_timeout <= 1'b1;
              counting      <= 1'b0;
            end
          end

          SLEEP: begin
            state         <= RECHECK;
            phase_words   <= '0;
            check_restart <= 1'b1;
          end

          RECHECK: if (!check_restart && check_locked && clean_words >= 16'(CLEAN_WORDS)) begin
            state <= READY;
            ready <= 1'b1;
          end

          default: ;
        endcase
      end
    end
  end

endmodule
