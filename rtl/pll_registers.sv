// Register block: written and read on the reference clock through an address, data and write-enable port
module pll_registers
  import pll_pkg::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    // control
    output logic [1:0] mode,
    output logic       restart,
    output logic       auto_relock,
    output logic [3:0] div_m,
    output logic       div_written,
    output logic       band_override,
    output logic [2:0] band_forced,
    output logic       code_override,
    output logic [4:0] code_forced,
    output logic [7:0] gain,

    // status
    input  logic       locked,
    input  logic       busy,
    input  logic       cal_done,
    input  logic       cal_failed,
    input  logic       clamped,
    input  logic       lock_lost,
    input  logic       ref_lost,
    input  logic [3:0] state_code,
    input  logic [2:0] cal_band,
    input  logic [4:0] cal_code
);

  localparam logic [2:0] AddrCtrl = 3'd0;
  localparam logic [2:0] AddrDiv = 3'd1;
  localparam logic [2:0] AddrBand = 3'd2;
  localparam logic [2:0] AddrCode = 3'd3;
  localparam logic [2:0] AddrGain = 3'd4;
  localparam logic [2:0] AddrStatus = 3'd5;
  localparam logic [2:0] AddrCal = 3'd6;

  logic lost_lock_sticky;
  logic ref_lost_sticky;
  logic refused_sticky;
  logic write_refused;

  // A write is refused whole when a field holds a value the loop cannot use. Bits that no field
  // holds are ignored.
  always_comb begin
    write_refused = 1'b0;
    if (we) begin
      case (addr)
        AddrCtrl: write_refused = wdata[1:0] == 2'd3;
        AddrDiv:  write_refused = wdata > 8'(M_MAX) || wdata < 8'(M_MIN);
        AddrCode: write_refused = wdata[7] && wdata[4:0] < 5'(CODE_MIN);
        default:  write_refused = 1'b0;
      endcase
    end
  end

  assign div_written = we && addr == AddrDiv && !write_refused;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode             <= 2'd0;
      restart          <= 1'b0;
      auto_relock      <= 1'b1;
      div_m            <= 4'(M_MAX);
      band_override    <= 1'b0;
      band_forced      <= '0;
      code_override    <= 1'b0;
      code_forced      <= '0;
      gain             <= 8'(GAIN_NOMINAL);
      lost_lock_sticky <= 1'b0;
      ref_lost_sticky  <= 1'b0;
      refused_sticky   <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (lock_lost) lost_lock_sticky <= 1'b1;
      if (ref_lost) ref_lost_sticky <= 1'b1;
      if (write_refused) refused_sticky <= 1'b1;

      if (we && !write_refused) begin
        case (addr)
          AddrCtrl: begin
            mode        <= wdata[1:0];
            restart     <= wdata[2];
            auto_relock <= wdata[3];
          end
          AddrDiv:  div_m <= wdata[3:0];
          AddrBand: begin
            band_override <= wdata[7];
            band_forced   <= wdata[2:0];
          end
          AddrCode: begin
            code_override <= wdata[7];
            code_forced   <= wdata[4:0];
          end
          AddrGain: gain <= wdata;

          // sticky flags clear when written with a one
          AddrStatus: begin
            if (wdata[4] && !lock_lost) lost_lock_sticky <= 1'b0;
            if (wdata[5] && !ref_lost) ref_lost_sticky <= 1'b0;
            if (wdata[6]) refused_sticky <= 1'b0;
          end
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    case (addr)
      AddrCtrl:   rdata = {state_code, auto_relock, 1'b0, mode};
      AddrDiv:    rdata = {4'b0, div_m};
      AddrBand:   rdata = {band_override, 4'b0, band_forced};
      AddrCode:   rdata = {code_override, 2'b0, code_forced};
      AddrGain:   rdata = gain;
      AddrStatus: rdata = {busy, refused_sticky, ref_lost_sticky, lost_lock_sticky, clamped,
                           cal_failed, cal_done, locked};
      AddrCal:    rdata = {cal_band, cal_code};
      default:    rdata = '0;
    endcase
  end

endmodule
