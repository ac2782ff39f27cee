// div4 frequency counter for calibration.
// Counts div4 rising edges while the window from the reference domain is high,
// after two div4 flops of synchronisation. Three ripple toggle stages divide
// div4 by eight ahead of a 7-bit synchronous count, so the synchronous part runs
// at an eighth of the div4 rate, and the ripple bits are read as the low bits
// once the gate has closed. The count saturates at 1023 and is cleared
// asynchronously.
module sacpll_counter (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       div4,
    input  logic       clear,
    input  logic       window,
    output logic [9:0] count,
    output logic       busy
);

  logic       gate_meta, gate;
  logic       stage0, stage1, stage2;
  logic [6:0] upper;
  logic       full;
  logic       clear_n;

  assign clear_n = rst_n & ~clear;

  // window into the div4 domain
  always_ff @(posedge div4 or negedge clear_n) begin
    if (!clear_n) begin
      gate_meta <= 1'b0;
      gate      <= 1'b0;
    end else begin
      gate_meta <= window;
      gate      <= gate_meta;
    end
  end

  // ripple prescaler
  always_ff @(posedge div4 or negedge clear_n) begin
    if (!clear_n) stage0 <= 1'b0;
    else if (gate) stage0 <= ~stage0;
  end

  always_ff @(negedge stage0 or negedge clear_n) begin
    if (!clear_n) stage1 <= 1'b0;
    else stage1 <= ~stage1;
  end

  always_ff @(negedge stage1 or negedge clear_n) begin
    if (!clear_n) stage2 <= 1'b0;
    else stage2 <= ~stage2;
  end

  // synchronous count, an eighth of the div4 rate
  always_ff @(negedge stage2 or negedge clear_n) begin
    if (!clear_n) begin
      upper <= '0;
      full  <= 1'b0;
    end else if (upper == 7'h7f) begin
      full <= 1'b1;
    end else if (!full) begin
      upper <= upper + 7'd1;
    end
  end

  // Read only after busy has fallen: the bits are then static, so no
  // synchroniser is needed on the count itself.
  assign count = full ? 10'h3ff : {upper, stage2, stage1, stage0};

  sacpll_sync u_busy (
      .clk  (ref_clk),
      .rst_n(rst_n),
      .d    (gate),
      .q    (busy)
  );

endmodule
