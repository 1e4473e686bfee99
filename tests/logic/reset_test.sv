// Reset test: every input driven, count the outputs of pll_logic that are X or Z after reset
`timescale 1ns / 1ps
module reset_test;

  logic       ref_clk = 1'b0;
  logic       fb = 1'b0;
  logic       rst_n = 1'b1;
  logic [2:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       pd, cp_en, preset_en, ldo_pre, ring_en, sel, out_en;
  logic [4:0] code;
  logic [2:0] tap, band;
  logic [1:0] step;
  logic [3:0] m;

  pll_logic dut (.*);

  always #10 ref_clk = ~ref_clk;
  always #7.3 fb = ~fb;

  // one bit an output, set when that output is ever X or Z
  logic [12:0] unknown = '0;

  task automatic sample(input string when);
    logic [12:0] now;
    now = {$isunknown(reg_rdata), $isunknown(pd), $isunknown(cp_en), $isunknown(code),
           $isunknown(preset_en), $isunknown(tap), $isunknown(step), $isunknown(ldo_pre),
           $isunknown(ring_en), $isunknown(band), $isunknown(m), $isunknown(sel),
           $isunknown(out_en)};
    if (now != '0) $display("unknown outputs %s (addr %0d): %b", when, reg_addr, now);
    unknown |= now;
  endtask

  initial begin
    // Reset is asserted before the first clock edge, so the asynchronous reset alone must set
    // every output; then again after three edges and after the release.
    #1 rst_n = 1'b0;
    #2 sample("before a clock edge");
    repeat (3) @(negedge ref_clk);
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #1 sample("in reset");
    end
    rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #1 sample("after reset");
    end
    $display("reset_unknown = %0d", $countones(unknown));
    $finish;
  end

endmodule
