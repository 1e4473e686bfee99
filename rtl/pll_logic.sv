// Start-up logic, lock detector, registers and modes of despur-ringpll, clocked by the reference
module pll_logic
  import pll_pkg::*;
(
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,

    // register port
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    // pll_core controls
    output logic       pd,
    output logic       cp_en,
    output logic [4:0] code,
    output logic       preset_en,
    output logic [2:0] tap,
    output logic [1:0] step,
    output logic       ldo_pre,
    output logic       ring_en,
    output logic [2:0] band,
    output logic [3:0] m,
    output logic       sel,
    output logic       out_en
);

  localparam int Width = 12;

  logic             ref_rst_n;
  logic             fb_rst_n;
  logic [Width-1:0] edges;
  logic             ref_missed;
  logic             lost_fb;
  logic             lost_ref;
  logic             ref_edge;
  logic             ref_gap;
  logic             lock_enable;
  logic             locked;
  logic             lock_lost;
  logic             divider_stalled;
  logic             cp_en_sequencer;

  logic [1:0]       mode;
  logic             restart;
  logic             auto_relock;
  logic [3:0]       div_m;
  logic             div_written;
  logic             band_override;
  logic [2:0]       band_forced;
  logic             code_override;
  logic [4:0]       code_forced;
  logic [7:0]       gain;

  logic [3:0]       state_code;
  logic             busy;
  logic             cal_done;
  logic             cal_failed;
  logic             clamped;
  logic [2:0]       cal_band;
  logic [4:0]       cal_code;
  logic             ref_lost_event;

  // resets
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

  // divider clock side
  pll_edge_counter #(.WIDTH(Width)) u_counter (
      .fb       (fb),
      .fb_rst_n (fb_rst_n),
      .ref_clk  (ref_clk),
      .ref_rst_n(ref_rst_n),
      .edges    (edges)
  );

  pll_watchdog u_watchdog (
      .ref_clk   (ref_clk),
      .ref_rst_n (ref_rst_n),
      .fb        (fb),
      .fb_rst_n  (fb_rst_n),
      .ref_missed(ref_missed),
      .lost_fb   (lost_fb),
      .lost_ref  (lost_ref),
      .ref_edge  (ref_edge)
  );

  pll_gap_detect u_gap (
      .ref_clk  (ref_clk),
      .ref_rst_n(ref_rst_n),
      .fb       (fb),
      .fb_rst_n (fb_rst_n),
      .ref_edge (ref_edge),
      .gap      (ref_gap)
  );

  // reference clock side
  pll_lock_detect #(.WIDTH(Width)) u_lock (
      .clk   (ref_clk),
      .rst_n (ref_rst_n),
      .enable(lock_enable),
      .edges (edges),
      .locked (locked),
      .lost   (lock_lost),
      .stalled(divider_stalled)
  );

  pll_sequencer #(.WIDTH(Width)) u_sequencer (
      .clk           (ref_clk),
      .rst_n         (ref_rst_n),
      .edges         (edges),
      .mode          (mode),
      .restart       (restart),
      .auto_relock   (auto_relock),
      .div_m         (div_m),
      .div_written   (div_written),
      .band_override (band_override),
      .band_forced   (band_forced),
      .code_override (code_override),
      .code_forced   (code_forced),
      .gain          (gain),
      .locked        (locked),
      .lock_lost     (lock_lost),
      .stalled       (divider_stalled),
      .ref_lost      (lost_ref),
      .ref_gap       (ref_gap),
      .lock_enable   (lock_enable),
      .pd            (pd),
      .cp_en         (cp_en_sequencer),
      .code          (code),
      .preset_en     (preset_en),
      .tap           (tap),
      .step          (step),
      .ldo_pre       (ldo_pre),
      .ring_en       (ring_en),
      .band          (band),
      .m             (m),
      .sel           (sel),
      .out_en        (out_en),
      .state_code    (state_code),
      .busy          (busy),
      .cal_done      (cal_done),
      .cal_failed    (cal_failed),
      .clamped       (clamped),
      .cal_band      (cal_band),
      .cal_code      (cal_code),
      .ref_lost_event(ref_lost_event)
  );

  pll_registers u_registers (
      .clk          (ref_clk),
      .rst_n        (ref_rst_n),
      .addr         (reg_addr),
      .wdata        (reg_wdata),
      .we           (reg_we),
      .rdata        (reg_rdata),
      .mode         (mode),
      .restart      (restart),
      .auto_relock  (auto_relock),
      .div_m        (div_m),
      .div_written  (div_written),
      .band_override(band_override),
      .band_forced  (band_forced),
      .code_override(code_override),
      .code_forced  (code_forced),
      .gain         (gain),
      .locked       (locked),
      .busy         (busy),
      .cal_done     (cal_done),
      .cal_failed   (cal_failed),
      .clamped      (clamped),
      .lock_lost    (lock_lost || divider_stalled),
      .ref_lost     (ref_lost_event),
      .state_code   (state_code),
      .cal_band     (cal_band),
      .cal_code     (cal_code)
  );

  // The watchdog gates the pump straight from the divider domain, because with the reference
  // stopped nothing in the reference domain can act. The sequencer's enable is low from the band
  // search to the close, so ref_missed reaches the pump only while the loop is closed.
  assign cp_en = cp_en_sequencer && !lost_fb && !ref_missed;

endmodule
