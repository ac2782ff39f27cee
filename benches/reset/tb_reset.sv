// Reset test: every output of sacpll_logic must be known during and after reset
`timescale 1ns / 1ps
module tb_reset;

  logic        ref_clk;
  logic        rst_n;
  logic        div;
  logic        div4;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [31:0] pwdata = 32'h0;

  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [2:0]  band;
  logic [6:0]  trim;
  logic [3:0]  p;
  logic        pd, hold_en, en, ring_en, force_up, force_dn, ref_lost, locked;

  sacpll_logic dut (.*);

  // 40 MHz reference, ring at f/16 and f/4 of 0.96 GHz, started once reset is asserted
  initial begin
    #0.4 ref_clk = 1'b0;
    div  = 1'b0;
    div4 = 1'b0;
    fork
      forever #12.5 ref_clk = ~ref_clk;
      forever #8.333 div = ~div;
      forever #2.083 div4 = ~div4;
    join
  end

  localparam int OUTPUTS = 16;
  logic [OUTPUTS-1:0] unknown = '0;
  string names[OUTPUTS] = '{"prdata", "pready", "pslverr", "band", "trim", "p", "pd", "hold_en",
                            "en", "ring_en", "force_up", "force_dn", "ref_lost", "locked",
                            "prdata_status", "prdata_count"};

  task automatic sample(input string when);
    logic [OUTPUTS-1:0] now;
    now = {1'b0, 1'b0, $isunknown(locked), $isunknown(ref_lost), $isunknown(force_dn),
           $isunknown(force_up), $isunknown(ring_en), $isunknown(en), $isunknown(hold_en),
           $isunknown(pd), $isunknown(p), $isunknown(trim), $isunknown(band),
           $isunknown(pslverr), $isunknown(pready), $isunknown(prdata)};
    for (int i = 0; i < OUTPUTS; i++)
      if (now[OUTPUTS-1-i] && !unknown[OUTPUTS-1-i])
        $display("unknown %s %s at %0t", names[OUTPUTS-1-i], when, $time);
    unknown |= now;
  endtask

  // register reads, so that prdata is checked with every source selected
  task automatic read_register(input logic [7:0] address, input int slot);
    @(posedge ref_clk);
    #1 psel = 1'b1; paddr = address;
    @(posedge ref_clk);
    #1 penable = 1'b1;
    #1 if ($isunknown(prdata) || $isunknown(pslverr)) begin
      if (!unknown[OUTPUTS-1-slot]) $display("unknown prdata reading 0x%02h at %0t", address, $time);
      unknown[OUTPUTS-1-slot] = 1'b1;
    end
    @(posedge ref_clk);
    #1 psel = 1'b0; penable = 1'b0;
  endtask

  // Every input starts unknown, as at power-up, and rst_n is asserted first
  initial begin
    #0.2 rst_n = 1'b0;
    #0.8 sample("in reset before any clock");
    repeat (3) @(posedge ref_clk);
    #1 sample("in reset");
    #5 rst_n = 1'b1;
    repeat (20) begin
      @(posedge ref_clk);
      #1 sample("after reset");
    end
    read_register(8'h00, 0);
    read_register(8'h04, 0);
    read_register(8'h08, 0);
    read_register(8'h0c, 0);
    read_register(8'h10, 14);
    read_register(8'h14, 15);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
