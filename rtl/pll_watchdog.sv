// Reference watchdog. It runs on the divider clock, so that it keeps counting when the reference
// stops. After a single divider period with no reference edge it raises ref_missed, which gates
// the pump before the held DN can slow the ring. After WATCHDOG_CYCLES such cycles it raises
// lost_fb, which is passed to the reference domain and held until that domain has seen it, so a
// short loss is never missed.
module pll_watchdog
  import pll_pkg::*;
(
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic fb,
    input  logic fb_rst_n,
    output logic ref_missed,
    output logic lost_fb,
    output logic lost_ref,
    output logic ref_edge
);

  localparam int QuietWidth = $clog2(WATCHDOG_CYCLES + 1);

  // Reference edges are seen as steps of a 4-bit Gray count. A single toggle would alias when
  // the divider runs near half the reference (one toggle period a sample); the count's period
  // of 16 reference cycles is longer than any divider period in use.
  logic [3:0]            ref_binary;
  logic [3:0]            ref_gray;
  logic                  lost_meta;
  logic [3:0]            gray_meta;
  logic [3:0]            gray_sync;
  logic [3:0]            gray_seen;
  logic [3:0]            gray_fall;
  logic [3:0]            gray_last;
  logic                  armed;
  logic [1:0]            ack_sync;
  logic [QuietWidth-1:0] quiet;

  // Reference domain. The count steps on the falling edge of REF: in lock both edges of FB lie
  // near the rising edge of REF (FB rises with it and falls one counter clock later), so every
  // sample on FB is taken about half a reference period away from a step of the count.
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_binary <= '0;
      ref_gray   <= '0;
    end else begin
      ref_binary <= ref_binary + 1'b1;
      ref_gray   <= (ref_binary + 1'b1) ^ ((ref_binary + 1'b1) >> 1);
    end
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      lost_meta <= 1'b0;
      lost_ref  <= 1'b0;
    end else begin
      lost_meta <= lost_fb;
      lost_ref  <= lost_meta;
    end
  end

  // divider domain
  assign ref_edge = gray_sync != gray_seen;

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      gray_seen <= '0;
      ack_sync  <= '0;
      quiet     <= '0;
      lost_fb   <= 1'b0;
    end else begin
      gray_meta <= ref_gray;
      gray_sync <= gray_meta;
      gray_seen <= gray_sync;
      ack_sync  <= {ack_sync[0], lost_ref};
      if (ref_edge) quiet <= '0;
      else if (quiet != QuietWidth'(WATCHDOG_CYCLES)) quiet <= quiet + 1'b1;
      if (quiet == QuietWidth'(WATCHDOG_CYCLES - 1) && !ref_edge) lost_fb <= 1'b1;
      else if (ack_sync[1] && ref_edge) lost_fb <= 1'b0;
    end
  end

  // Fast check. The count is sampled on both edges of FB: on the rising edge by gray_meta (the
  // slow check's first flops) and on the falling edge by gray_fall, with gray_last keeping the
  // falling edge's sample before that. Once a falling edge has passed, gray_last and gray_fall
  // bound the FB period that ended there, and gray_meta lies inside it: all three are equal only
  // when no reference edge came in that period, and ref_missed rises on that falling edge. (From
  // the rising edge to the falling one the comparison spans more than a period and can only be
  // late, never early.) ref_missed is not registered, because a register would take it to the
  // next rising edge, and FB's high time is too short for a path from a rising-edge flop to a
  // falling-edge one. It compares registers only, and in lock it holds low without a glitch: the
  // count steps on REF's falling edge, half a period from both edges of FB, so each edge of FB
  // changes one bit of one or two of the samples, while gray_meta and gray_last keep another bit
  // unequal. In lock no sample is taken near a step; elsewhere a sample taken as a bit changes
  // reads the old or the new count. The check arms on the first change after reset, so that it
  // never acts before the reference domain has started counting.
  always_ff @(negedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      gray_fall <= '0;
      gray_last <= '0;
    end else begin
      gray_fall <= ref_gray;
      gray_last <= gray_fall;
    end
  end

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) armed <= 1'b0;
    else if (gray_meta != gray_sync) armed <= 1'b1;
  end

  assign ref_missed = armed && gray_meta == gray_last && gray_meta == gray_fall;

endmodule
