// Bang-bang code register for the gain and slope passes. Each decision steps the code by one. A pass
// ends after the second reversal of direction, or after LIMIT decisions in a row that push past an
// end of the range; pushed_top then tells that the loop wanted more than the top code. Abort ends a
// pass at once without pass_done, and a load always wins over a step of the same clock.
module rx_code_stepper #(
  parameter int WIDTH = 5,
  parameter int LIMIT = 4
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             abort,
  input  logic             load,
  input  logic [WIDTH-1:0] load_value,
  input  logic             start,
  input  logic             decide,
  input  logic             step_up,
  output logic [WIDTH-1:0] code,
  output logic             active,
  output logic             pass_done,
  output logic             pushed_top
);

  localparam logic [WIDTH-1:0] TOP = {WIDTH{1'b1}};

  logic                       last_up;
  logic                       stepped;
  logic [1:0]                 reversals;
  logic [$clog2(LIMIT+1)-1:0] pushes;
  logic                       at_limit;

  assign at_limit = step_up ? (code == TOP) : (code == '0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code       <= '0;
      active     <= 1'b0;
      pass_done  <= 1'b0;
      pushed_top <= 1'b0;
      last_up    <= 1'b0;
      stepped    <= 1'b0;
      reversals  <= '0;
      pushes     <= '0;
    end else begin
      if (abort) begin
        active     <= 1'b0;
        pass_done  <= 1'b0;
        pushed_top <= 1'b0;
        stepped    <= 1'b0;
        reversals  <= '0;
        pushes     <= '0;
      end else if (start) begin
        active     <= 1'b1;
        pass_done  <= 1'b0;
        pushed_top <= 1'b0;
        stepped    <= 1'b0;
        reversals  <= '0;
        pushes     <= '0;
      end else if (active && decide) begin
        if (at_limit) begin
          pushes <= pushes + 1'b1;
          if (pushes == ($clog2(LIMIT+1))'(LIMIT - 1)) begin
            active     <= 1'b0;
            pass_done  <= 1'b1;
            pushed_top <= step_up;
          end
        end else begin
          pushes <= '0;
          code   <= step_up ? code + 1'b1 : code - 1'b1;
        end

        // direction reversals
        stepped <= 1'b1;
        last_up <= step_up;
        if (stepped && step_up != last_up) begin
          reversals <= reversals + 2'd1;
          if (reversals == 2'd1) begin
            active    <= 1'b0;
            pass_done <= 1'b1;
          end
        end
      end

      if (load)
        code <= load_value;
    end
  end

endmodule
