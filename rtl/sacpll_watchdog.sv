// Reference-loss watchdog in the divided clock.
// Two 2-bit counters count divided edges. One is held clear while ref_clk is
// high and the other while it is low, so one of them reaches three only when
// the reference has stayed at one level for three divided periods. That sets
// lost, which the reference domain clears through ack once edges return.
module sacpll_watchdog (
    input  logic rst_n,
    input  logic ref_clk,
    input  logic div,
    input  logic ack,
    output logic missing,
    output logic lost
);

  logic [1:0] while_low, while_high;
  logic       low_clear_n, high_clear_n, lost_clear_n;

  // Clearing by the reference level is deliberate: the counters must also
  // recover when the divided clock itself has stopped.
  assign low_clear_n  = rst_n & ~ref_clk;
  assign high_clear_n = rst_n & ref_clk;
  assign lost_clear_n = rst_n & ~ack;

  always_ff @(posedge div or negedge low_clear_n) begin
    if (!low_clear_n) while_low <= '0;
    else if (while_low != 2'd3) while_low <= while_low + 2'd1;
  end

  always_ff @(posedge div or negedge high_clear_n) begin
    if (!high_clear_n) while_high <= '0;
    else if (while_high != 2'd3) while_high <= while_high + 2'd1;
  end

  assign missing = (while_low == 2'd3) | (while_high == 2'd3);

  always_ff @(posedge div or negedge lost_clear_n) begin
    if (!lost_clear_n) lost <= 1'b0;
    else if (missing) lost <= 1'b1;
  end

endmodule
