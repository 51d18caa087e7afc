// PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1) checker on 32-bit words. It loads its state from
// the last 31 received bits of one word and takes the next word as a trial: only if that word matches
// the generator exactly is the checker locked, otherwise it loads again from it. An error in the
// loaded bits therefore costs a reload and is never counted as a burst. Once locked, every word is
// compared against the generator, so one channel error counts once. Three words in a row with more
// than eight errors each mean the lock is lost, and the checker loads again. The error count of a word
// is registered and judged one word later; the word that follows a lost lock is dropped, as the reload
// took it before. A change of pattern unlocks the checker like a restart.
module rx_prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] word,
  input  logic        word_valid,
  input  logic        prbs31,
  input  logic        restart,
  input  logic        clear_count,
  output logic        locked,
  output logic [15:0] error_count,
  output logic [15:0] clean_words
);

  logic [30:0] history;
  logic [31:0] expected;
  logic [5:0]  errors;
  logic [5:0]  word_errors;
  logic        loaded;
  logic        pattern;
  logic        unlock;
  logic        checked;
  logic        lose_lock;
  logic [1:0]  bad_words;

  // next 32 bits of the reference, in time order
  function automatic logic [31:0] reference(input logic [30:0] last_bits, input logic long_pattern);
    logic [62:0] sequence_bits;
    sequence_bits = {32'b0, last_bits};
    for (int t = 31; t < 63; t++) begin
      if (long_pattern)
        sequence_bits[t] = sequence_bits[t - 31] ^ sequence_bits[t - 28];
      else
        sequence_bits[t] = sequence_bits[t - 7] ^ sequence_bits[t - 6];
    end
    return sequence_bits[62:31];
  endfunction

  assign expected = reference(history, prbs31);

  rx_popcount #(.WIDTH(32)) count_errors (.bits(expected ^ word), .count(errors));

  assign unlock    = restart || !word_valid || prbs31 != pattern;
  assign lose_lock = checked && word_errors > 6'd8 && bad_words == 2'd2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history     <= '0;
      loaded      <= 1'b0;
      pattern     <= 1'b0;
      locked      <= 1'b0;
      checked     <= 1'b0;
      word_errors <= '0;
      bad_words   <= '0;
      error_count <= '0;
      clean_words <= '0;
    end else begin
      pattern     <= prbs31;
      checked     <= !unlock && locked && !lose_lock;
      word_errors <= errors;

      if (unlock) begin
        loaded      <= 1'b0;
        locked      <= 1'b0;
        bad_words   <= '0;
        clean_words <= '0;
      end else if (!locked && !loaded) begin
        history <= word[31:1];
        loaded  <= 1'b1;
      end else if (!locked) begin
        // trial word: lock on an exact match, else load from it
        if (expected == word) begin
          history <= expected[31:1];
          loaded  <= 1'b0;
          locked  <= 1'b1;
        end else begin
          history <= word[31:1];
        end
      end else if (lose_lock) begin
        locked <= 1'b0;
      end else begin
        history <= expected[31:1];
      end

      // the word compared one clock earlier
      if (checked && !unlock) begin
        if (lose_lock)
          bad_words <= '0;
        else if (word_errors > 6'd8)
          bad_words <= bad_words + 2'd1;
        else
          bad_words <= '0;

        if (word_errors != '0)
          clean_words <= '0;
        else if (clean_words != 16'hffff)
          clean_words <= clean_words + 16'd1;
      end

      // saturating bit-error count
      if (restart || clear_count)
        error_count <= '0;
      else if (checked)
        error_count <= (error_count > 16'hffff - {10'b0, word_errors}) ? 16'hffff
                                                                       : error_count + {10'b0, word_errors};
    end
  end

endmodule
