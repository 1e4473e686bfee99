// Reference watchdog and pump gate of pll_logic, for the d_cosim run of the core
`timescale 1ns / 1ps

module watchdog_top (
    input  logic ref_clk,
    input  logic fb,
    input  logic rst_n,
    input  logic cp_en_sequencer,
    output logic cp_en,
    output logic lost_fb
);

  logic ref_rst_n;
  logic fb_rst_n;
  logic ref_missed;
  logic lost_ref;  // read by the sequencer in pll_logic, which is not in this run

  pll_reset_sync u_ref_reset (
      .clk       (ref_clk),
      .rst_n     (rst_n),
      .rst_sync_n(ref_rst_n)
  );

  pll_reset_sync u_fb_reset (
      .clk       (fb),
      .rst_n     (rst_n),
      .rst_sync_n(fb_rst_n)
  );

  pll_watchdog u_watchdog (
      .ref_clk   (ref_clk),
      .ref_rst_n (ref_rst_n),
      .fb        (fb),
      .fb_rst_n  (fb_rst_n),
      .ref_missed(ref_missed),
      .lost_fb   (lost_fb),
      .lost_ref  (lost_ref)
  );

  // Same gate as the last line of pll_logic. The sequencer's enable comes from the deck, because
  // pll_logic itself would calibrate for thousands of reference cycles before closing the loop.
  assign cp_en = cp_en_sequencer && !lost_fb && !ref_missed;

endmodule
