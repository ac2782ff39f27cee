// Pump trim code from the three gain-window counts.
// The lock point is predicted on the side of vmid where the target count lies,
// and the count difference on that side (H - M or M - L) is taken as the slope
// there. The code is N GAIN_TARGET / slope, rounded to nearest by an 8-bit
// successive approximation; done rises ten cycles after start.
module sacpll_trim #(
    parameter int GAIN_TARGET_FIXED    = 8536,
    parameter int TARGET_FRACTION_BITS = 8,
    parameter int WINDOW               = 64,
    parameter int NOMINAL_CODE         = 30
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [9:0] count_low,
    input  logic [9:0] count_mid,
    input  logic [9:0] count_high,
    input  logic [4:0] n,
    output logic       done,
    output logic [6:0] code,
    output logic       error
);

  localparam int W = 32;

  logic [9:0]   target;
  logic [9:0]   slope;
  logic [W-1:0] numerator, denominator;
  logic [W-1:0] den_q, bound_q;
  logic         bad_q;
  logic [7:0]   approx;
  logic [3:0]   step;
  logic         busy;
  logic [7:0]   trial;
  logic [W-1:0] trial_product;

  assign target      = 10'(n) * 10'(WINDOW / 4);
  assign slope       = (target >= count_mid) ? count_high - count_mid : count_mid - count_low;
  assign numerator   = W'(n) * W'(GAIN_TARGET_FIXED);
  assign denominator = W'(slope) << TARGET_FRACTION_BITS;

  assign trial         = approx | (8'h80 >> step[2:0]);
  assign trial_product = W'(trial) * 2 * den_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy    <= 1'b0;
      done    <= 1'b0;
      step    <= '0;
      approx  <= '0;
      den_q   <= '0;
      bound_q <= '0;
      bad_q   <= 1'b0;
      code    <= 7'(NOMINAL_CODE);
      error   <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        // terms and the input checks
        busy    <= 1'b1;
        step    <= '0;
        approx  <= '0;
        den_q   <= denominator;
        bound_q <= 2 * numerator + denominator;
        bad_q   <= (count_low == 10'h3ff) || (count_mid == 10'h3ff) || (count_high == 10'h3ff)
                   || (count_mid <= count_low) || (count_high <= count_mid);
      end else if (busy && step != 4'd8) begin
        if (!bad_q && trial_product <= bound_q) approx <= trial;
        step <= step + 4'd1;
      end else if (busy) begin
        busy <= 1'b0;
        done <= 1'b1;
        if (bad_q || approx < 8'd16 || approx > 8'd127) begin
          code  <= 7'(NOMINAL_CODE);
          error <= 1'b1;
        end else begin
          code  <= approx[6:0];
          error <= 1'b0;
        end
      end
    end
  end

endmodule
