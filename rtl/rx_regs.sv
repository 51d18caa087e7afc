// Register block on clk_500m, 4-bit address and 16-bit data. Read data is registered, so it follows
// the address one clock later. Retrain and clear-count are self-clearing strobes of the control word,
// and a write that sets either leaves idle, prbs31 and rate_8g as they were.
module rx_regs #(
  parameter int SREF_BITS = 4,
  parameter logic [SREF_BITS-1:0] SREF_16G = SREF_BITS'(12),
  parameter logic [SREF_BITS-1:0] SREF_8G  = SREF_BITS'(6)
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  output logic        idle,
  output logic        prbs31,
  output logic        rate_8g,
  output logic        retrain,
  output logic        clear_count,
  output logic [SREF_BITS-1:0] sref,

  input  logic        ready,
  input  logic        weak_input_timeout,
  input  logic        train_timeout,
  input  logic        check_locked,
  input  logic        awake,
  input  logic [3:0]  phase,
  input  logic [1:0]  round,
  input  logic [6:0]  offset_code,
  input  logic [4:0]  gain,
  input  logic [5:0]  weight,
  input  logic [4:0]  trim_even,
  input  logic [4:0]  trim_odd,
  input  logic [15:0] error_count,
  input  logic [15:0] clean_words,
  input  logic [15:0] train_words,
  input  logic [6:0]  eye_span,
  input  logic [6:0]  eye_threshold,
  input  logic [SREF_BITS-1:0] slope_reading
);

  localparam logic [3:0] CONTROL = 4'd0;
  localparam logic [3:0] STATUS  = 4'd1;
  localparam logic [3:0] OFFSET  = 4'd2;
  localparam logic [3:0] GAIN    = 4'd3;
  localparam logic [3:0] WEIGHT  = 4'd4;
  localparam logic [3:0] TRIMS   = 4'd5;
  localparam logic [3:0] SREF16  = 4'd6;
  localparam logic [3:0] SREF8   = 4'd7;
  localparam logic [3:0] ERRORS  = 4'd8;
  localparam logic [3:0] CLEAN   = 4'd9;
  localparam logic [3:0] TRAINED = 4'd10;
  localparam logic [3:0] EYE     = 4'd11;
  localparam logic [3:0] KNEE    = 4'd12;

  logic [SREF_BITS-1:0] sref_16g;
  logic [SREF_BITS-1:0] sref_8g;

  assign sref = rate_8g ? sref_8g : sref_16g;

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      idle        <= 1'b0;
      prbs31      <= 1'b0;
      rate_8g     <= 1'b0;
      retrain     <= 1'b0;
      clear_count <= 1'b0;
      sref_16g    <= SREF_16G;
      sref_8g     <= SREF_8G;
    end else begin
      retrain     <= 1'b0;
      clear_count <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          CONTROL: begin
            retrain     <= reg_wdata[8];
            clear_count <= reg_wdata[9];
            if (reg_wdata[9:8] == 2'b00) begin
              idle    <= reg_wdata[0];
              prbs31  <= reg_wdata[1];
              rate_8g <= reg_wdata[2];
            end
          end
          SREF16: sref_16g <= reg_wdata[SREF_BITS-1:0];
          SREF8:  sref_8g  <= reg_wdata[SREF_BITS-1:0];
          default: ;
        endcase
      end
    end
  end

  // reads
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        CONTROL: reg_rdata <= {13'b0, rate_8g, prbs31, idle};
        STATUS:  reg_rdata <= {2'b0, round, phase, 3'b0, awake, check_locked, train_timeout,
                               weak_input_timeout, ready};
        OFFSET:  reg_rdata <= {9'b0, offset_code};
        GAIN:    reg_rdata <= {11'b0, gain};
        WEIGHT:  reg_rdata <= {10'b0, weight};
        TRIMS:   reg_rdata <= {3'b0, trim_odd, 3'b0, trim_even};
        SREF16:  reg_rdata <= 16'(sref_16g);
        SREF8:   reg_rdata <= 16'(sref_8g);
        ERRORS:  reg_rdata <= error_count;
        CLEAN:   reg_rdata <= clean_words;
        TRAINED: reg_rdata <= train_words;
        EYE:     reg_rdata <= {1'b0, eye_threshold, 1'b0, eye_span};
        KNEE:    reg_rdata <= 16'(slope_reading);
        default: reg_rdata <= '0;
      endcase
    end
  end

endmodule
