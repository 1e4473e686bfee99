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
  logic                  ref_unchanged;
  logic                  armed;
  logic [1:0]            ack_sync;
  logic [QuietWidth-1:0] quiet;

  // reference domain
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_binary <= '0;
      ref_gray   <= '0;
      lost_meta  <= 1'b0;
      lost_ref   <= 1'b0;
    end else begin
      ref_binary <= ref_binary + 1'b1;
      ref_gray   <= (ref_binary + 1'b1) ^ ((ref_binary + 1'b1) >> 1);
      lost_meta  <= lost_fb;
      lost_ref   <= lost_meta;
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

  // Fast check. The count is sampled once, on the falling edge of FB, and the sample is compared
  // with the one taken a period before. Both are registers, so the comparison can never read a
  // different count from the sample, and it has FB's low phase to reach ref_missed on the next
  // rising edge. Equal samples one FB period apart mean that no reference edge came in between.
  // In lock the falling edge comes one counter clock after REF's edge, where the count steps, so
  // gray_fall is a synchroniser flop with the low phase to resolve. The check arms on the first
  // change after reset, so that it never acts before the reference domain has started counting.
  always_ff @(negedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      gray_fall <= '0;
      gray_last <= '0;
    end else begin
      gray_fall <= ref_gray;
      gray_last <= gray_fall;
    end
  end

  assign ref_unchanged = gray_fall == gray_last;

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      armed      <= 1'b0;
      ref_missed <= 1'b0;
    end else begin
      if (!ref_unchanged) armed <= 1'b1;
      ref_missed <= armed && ref_unchanged;
    end
  end

endmodule
