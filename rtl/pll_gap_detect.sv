// Reference gap detector. A gap in the reference that is too short for the watchdog still
// freezes the sequencer's timers while the edge counter runs on, so a count taken across it comes
// out high. We count FB cycles since the last reference edge that the watchdog saw, and more of
// them than FB can run between two edges raises a sticky flag. The flag is passed to the
// reference domain through two flops and held until that domain acknowledges it.
module pll_gap_detect
  import pll_pkg::*;
(
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic fb,
    input  logic fb_rst_n,
    input  logic ref_edge,
    output logic gap
);

  localparam int QuietWidth = $clog2(GAP_CYCLES + 1);

  logic [QuietWidth-1:0] quiet;
  logic                  gap_fb;
  logic [1:0]            ack_sync;
  logic                  gap_meta;

  // divider domain
  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      quiet    <= '0;
      gap_fb   <= 1'b0;
      ack_sync <= '0;
    end else begin
      ack_sync <= {ack_sync[0], gap};
      if (ref_edge) quiet <= '0;
      else if (quiet != QuietWidth'(GAP_CYCLES)) quiet <= quiet + 1'b1;
      if (quiet == QuietWidth'(GAP_CYCLES - 1) && !ref_edge) gap_fb <= 1'b1;
      else if (ack_sync[1]) gap_fb <= 1'b0;
    end
  end

  // reference domain
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gap_meta <= 1'b0;
      gap      <= 1'b0;
    end else begin
      gap_meta <= gap_fb;
      gap      <= gap_meta;
    end
  end

endmodule
