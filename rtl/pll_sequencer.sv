// Start-up sequencer. It brings up the bias and regulator, searches the bands from the slowest
// upward by counting divider edges at V_MID and stops at the first band whose count reaches the
// target (or at the fastest band), presets the tap nearest the estimated lock point and
// counts there with the step sourced and sunk, sets the pump code from the count difference and
// closes the loop. Every recalibration and power-down first moves the output to the reference.
// A reference gap flagged during a count, or in the few cycles after it, sends the sequencer back
// to repeat that count.
module pll_sequencer
  import pll_pkg::*;
#(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] edges,

    // registers
    input  logic [1:0]       mode,
    input  logic             restart,
    input  logic             auto_relock,
    input  logic [3:0]       div_m,
    input  logic             div_written,
    input  logic             band_override,
    input  logic [2:0]       band_forced,
    input  logic             code_override,
    input  logic [4:0]       code_forced,
    input  logic [7:0]       gain,

    // lock detector, watchdog and gap detector
    input  logic             locked,
    input  logic             lock_lost,
    input  logic             stalled,
    input  logic             ref_lost,
    input  logic             ref_gap,
    output logic             lock_enable,

    // pll_core controls
    output logic             pd,
    output logic             cp_en,
    output logic [4:0]       code,
    output logic             preset_en,
    output logic [2:0]       tap,
    output logic [1:0]       step,
    output logic             ldo_pre,
    output logic             ring_en,
    output logic [2:0]       band,
    output logic [3:0]       m,
    output logic             sel,
    output logic             out_en,

    // status
    output logic [3:0]       state_code,
    output logic             busy,
    output logic             cal_done,
    output logic             cal_failed,
    output logic             clamped,
    output logic [2:0]       cal_band,
    output logic [4:0]       cal_code,
    output logic             ref_lost_event
);

  localparam logic [1:0] ModeRun = 2'd0;
  localparam logic [1:0] ModePowerDown = 2'd2;

  localparam logic [1:0] StepNone = 2'b00;
  localparam logic [1:0] StepSource = 2'b01;
  localparam logic [1:0] StepSink = 2'b10;

  function automatic int longest(input int first, input int second);
    return first > second ? first : second;
  endfunction

  localparam int TapMiddle = (TAP_COUNT - 1) / 2;

  // A gap that ends three cycles before a count's end still lies in the count, and its flag can
  // take up to three FB periods and two flops to arrive. The guard holds the count open to a late
  // flag for eight cycles after its end, which covers FB down to about 0.4 of REF. Slower counts
  // are band counts far below the target, where a gap cannot change the result.
  localparam int GapGuard = 8;

  localparam int TimerWidth = $clog2(longest(longest(BIAS_SETTLE_CYCLES, PRECHARGE_CYCLES),
                                             longest(GAIN_COUNT_CYCLES, BAND_COUNT_CYCLES)) + 1);

  typedef enum logic [3:0] {
    Off          = 4'd0,
    BiasUp       = 4'd1,
    Precharge    = 4'd2,
    BandSettle   = 4'd3,
    BandCount    = 4'd4,
    BandCheck    = 4'd5,
    TapEstimate  = 4'd6,
    GainSettle   = 4'd7,
    GainCount    = 4'd8,
    Divide       = 4'd9,
    Track        = 4'd10,
    Failed       = 4'd11,
    Handover     = 4'd12,
    Shutdown     = 4'd13
  } state_t;

  state_t                  state, state_next;
  logic [TimerWidth-1:0]   timer;
  logic [WIDTH-1:0]        start;
  logic [WIDTH-1:0]        count;
  logic                    to_shutdown;
  logic                    div_pending;
  logic                    ref_lost_seen;
  logic                    watchdog_event;

  // gap flags and the count that they repeat
  logic                    ref_gap_seen;
  logic                    gap_event;
  logic [3:0]              guard;
  logic                    recount_gain;
  logic                    recount_sinking;
  logic [2:0]              recount_band;

  // values latched at the start of each band search
  logic                    band_override_active;
  logic                    code_override_active;
  logic [4:0]              code_forced_active;
  logic [7:0]              gain_active;

  // band search
  logic [2:0]              band_current;
  logic [WIDTH-1:0]        window_count;

  // tap estimate
  logic [7:0]              estimate_count;
  logic [3:0]              estimate_step;
  logic [2:0]              candidate;
  logic signed [19:0]      numerator;
  logic signed [19:0]      denominator;
  logic signed [19:0]      scaled;
  logic signed [19:0]      difference;
  logic [19:0]             tap_error;
  logic [19:0]             tap_error_best;
  logic [2:0]              tap_best;
  logic signed [3:0]       tap_offset;
  logic signed [3:0]       tap_offset_tested;
  logic                    estimate_inside;

  // gain count and code
  logic                    sinking;
  logic [WIDTH-1:0]        count_high;
  logic [WIDTH+1:0]        remainder;
  logic [WIDTH+1:0]        divisor;
  logic [5:0]              quotient;
  logic                    difference_positive;
  logic                    divide_done;
  logic [4:0]              code_found;
  logic                    code_clamped;

  assign count = edges - start;
  assign watchdog_event = ref_lost && !ref_lost_seen;
  assign gap_event = ref_gap && !ref_gap_seen;
  assign divide_done = !difference_positive || remainder < divisor || quotient == 6'(CODE_MAX + 1);

  // Candidate taps are tried from the middle outward, 2 1 3 0 4 for five taps, so a tie goes to
  // the tap nearer V_MID. Each takes two cycles, one for its error and one for the comparison,
  // and the offset of the next candidate is loaded on the comparison's edge.
  assign candidate = 3'(estimate_step >> 1);

  // The estimate lies within half a tap step of the nearest tap when twice that tap's error is
  // no more than the denominator, so the lock point is inside the taps or half a step beyond.
  assign estimate_inside = {tap_error_best, 1'b0} <= 21'(denominator);

  always_comb begin
    if (candidate == 3'd0) tap_offset = 4'sd0;
    else if (candidate[0]) tap_offset = -$signed({1'b0, 3'((candidate + 3'd1) >> 1)});
    else tap_offset = $signed({1'b0, 3'(candidate >> 1)});
  end

  always_comb begin
    case (tap_offset_tested)
      4'sd1, -4'sd1: scaled = denominator;
      4'sd2, -4'sd2: scaled = denominator <<< 1;
      default:       scaled = '0;
    endcase
    difference = tap_offset_tested < 0 ? numerator + scaled : numerator - scaled;
  end

  // A difference that fell or stood still is a gain too small to trim, so it takes the top code.
  always_comb begin
    code_clamped = 1'b1;
    if (!difference_positive || quotient > 6'(CODE_MAX)) code_found = 5'(CODE_MAX);
    else if (quotient < 6'(CODE_MIN)) code_found = 5'(CODE_MIN);
    else begin
      code_found   = quotient[4:0];
      code_clamped = 1'b0;
    end
  end

  // restart and recount requests
  logic active;
  logic calibrating;
  logic restart_request;
  logic recount_request;
  logic recount;
  logic power_down_request;

  assign active = state != Off && state != BiasUp && state != Precharge && state != Handover &&
                  state != Shutdown;
  assign calibrating = state == BandSettle || state == BandCount || state == BandCheck ||
                       state == TapEstimate || state == GainSettle || state == GainCount ||
                       state == Divide;
  assign power_down_request = mode == ModePowerDown && state != Off && state != Shutdown &&
                              !(state == Handover && to_shutdown);
  assign restart_request = active && (restart || watchdog_event ||
                           ((state == Track || state == Failed) && (div_pending || div_written)) ||
                           (state == Track && (lock_lost || stalled) && auto_relock));
  assign recount_request = gap_event && calibrating &&
                           (state == BandCount || state == GainCount || guard != '0);
  assign recount = recount_request && !restart_request && !power_down_request;
  assign ref_lost_event = watchdog_event || recount;

  // next state
  always_comb begin
    state_next = state;
    if (power_down_request) begin
      state_next = Handover;
    end else if (restart_request) begin
      state_next = Handover;
    end else if (recount && recount_gain) begin
      state_next = GainSettle;
    end else if (recount) begin
      state_next = BandSettle;
    end else begin
      case (state)
        Off:         if (mode != ModePowerDown) state_next = BiasUp;
        BiasUp:      if (timer == '0) state_next = Precharge;
        Precharge:   if (timer == '0) state_next = BandSettle;
        BandSettle:  if (timer == '0) state_next = BandCount;
        BandCount:   if (timer == '0) state_next = BandCheck;
        BandCheck: begin
          if (band_override_active) state_next = TapEstimate;
          else if (window_count >= WIDTH'(BAND_COUNT_CYCLES) || band_current == 3'(BAND_MIN))
            state_next = TapEstimate;
          else state_next = BandSettle;
        end
        // a searched band is kept only when its lock point is within half a step of a tap
        TapEstimate: begin
          if (estimate_step == 4'(2 * TAP_COUNT + 1)) begin
            if (band_override_active || estimate_inside) state_next = GainSettle;
            else state_next = Failed;
          end
        end
        GainSettle:  if (timer == '0) state_next = GainCount;
        GainCount: begin
          if (timer == '0 && sinking) state_next = Divide;
          else if (timer == '0) state_next = GainSettle;
        end
        // the close waits for the guard of the sunk count
        Divide:      if (divide_done && guard == '0) state_next = Track;
        Handover: begin
          if (timer == '0 && to_shutdown) state_next = Shutdown;
          else if (timer == '0) state_next = BandSettle;
        end
        Shutdown:    if (timer == '0) state_next = Off;
        Track, Failed: ;
        default:     state_next = Off;
      endcase
    end
  end

  assign lock_enable = state_next == Track && state == Track;

  // state, timers and calibration data
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state                <= BiasUp;
      timer                <= TimerWidth'(BIAS_SETTLE_CYCLES);
      start                <= '0;
      to_shutdown          <= 1'b0;
      div_pending          <= 1'b0;
      ref_lost_seen        <= 1'b0;
      ref_gap_seen         <= 1'b0;
      guard                <= '0;
      recount_gain         <= 1'b0;
      recount_sinking      <= 1'b0;
      recount_band         <= 3'(BAND_MAX);
      band_override_active <= 1'b0;
      code_override_active <= 1'b0;
      code_forced_active   <= '0;
      gain_active          <= 8'(GAIN_NOMINAL);
      band_current         <= 3'(BAND_MAX);
      window_count         <= '0;
      estimate_count       <= '0;
      estimate_step        <= '0;
      numerator            <= '0;
      denominator          <= '0;
      tap_error            <= '0;
      tap_error_best       <= '0;
      tap_offset_tested    <= '0;
      tap_best             <= 3'(TapMiddle);
      sinking              <= 1'b0;
      count_high           <= '0;
      remainder            <= '0;
      divisor              <= '0;
      quotient             <= '0;
      difference_positive  <= 1'b0;
      cal_done             <= 1'b0;
      cal_failed           <= 1'b0;
      clamped              <= 1'b0;
      cal_band             <= '0;
      cal_code             <= '0;
    end else begin
      state         <= state_next;
      ref_lost_seen <= ref_lost;
      ref_gap_seen  <= ref_gap;
      if (timer != '0) timer <= timer - 1'b1;
      if (div_written) div_pending <= 1'b1;

      // a power-down during a restart's handover turns it toward shutdown
      if (power_down_request) to_shutdown <= 1'b1;
      else if (state_next == Handover && state != Handover) to_shutdown <= 1'b0;

      // entering a step
      if (state_next != state) begin
        case (state_next)
          BiasUp:     timer <= TimerWidth'(BIAS_SETTLE_CYCLES - 1);
          Precharge:  timer <= TimerWidth'(PRECHARGE_CYCLES - 1);
          BandSettle: timer <= TimerWidth'(BAND_SETTLE_CYCLES - 1);
          BandCount:  timer <= TimerWidth'(BAND_COUNT_CYCLES - 1);
          GainSettle: timer <= TimerWidth'(GAIN_SETTLE_CYCLES - 1);
          GainCount:  timer <= TimerWidth'(GAIN_COUNT_CYCLES - 1);
          Handover:   timer <= TimerWidth'(HANDOVER_CYCLES - 1);
          Shutdown:   timer <= TimerWidth'(HANDOVER_CYCLES - 1);
          default:    timer <= '0;
        endcase
        if (state_next == BandCount || state_next == GainCount) start <= edges;
        if (state_next == BandCount) begin
          recount_gain <= 1'b0;
          recount_band <= band_current;
        end
        if (state_next == GainCount) begin
          recount_gain    <= 1'b1;
          recount_sinking <= sinking;
        end
        if (state_next == Handover || state_next == BiasUp) begin
          cal_done   <= 1'b0;
          cal_failed <= 1'b0;
          clamped    <= 1'b0;
        end
      end

      // a new calibration latches the registers and starts from the slowest band
      if ((state == Precharge || state == Handover) && state_next == BandSettle) begin
        if (!div_written) div_pending <= 1'b0;
        band_override_active <= band_override;
        code_override_active <= code_override;
        code_forced_active   <= code_forced;
        gain_active          <= gain;
        band_current         <= band_override ? band_forced : 3'(BAND_MAX);
        sinking              <= 1'b0;
        guard                <= '0;
      end

      // guard after each count
      if ((state == BandCount || state == GainCount) && timer == '0) guard <= 4'(GapGuard);
      else if (guard != '0) guard <= guard - 1'b1;

      // The count is registered when a band count ends and judged on the next cycle, which keeps
      // the Gray decode and the comparison on separate edges.
      if (state == BandCount && timer == '0) window_count <= count;

      // The search keeps the band where it stops, even when an earlier band counted nearer the
      // target. Unless it ran out at band 0, that band's lock point lies at or below V_MID, which
      // leaves the upper half of the window for the drift from a cold calibration to a hot run.
      if (state == BandCheck) begin
        if (state_next == BandSettle) band_current <= band_current - 1'b1;
        // the estimate saturates the count, where every gain already points below V_MID
        if (state_next == TapEstimate) begin
          estimate_step  <= '0;
          estimate_count <= window_count > WIDTH'(ESTIMATE_COUNT_MAX) ? 8'(ESTIMATE_COUNT_MAX)
                                                                      : 8'(window_count);
        end
      end

      // tap estimate: the products, then an error and a comparison for each candidate
      if (state == TapEstimate) begin
        estimate_step <= estimate_step + 1'b1;
        if (estimate_step[0]) begin
          tap_error <= difference < 0 ? 20'(-difference) : 20'(difference);
        end else begin
          tap_offset_tested <= tap_offset;
          if (estimate_step == '0) begin
            numerator   <= 20'(signed'(BAND_COUNT_CYCLES * GAIN_SCALE)) -
                           20'(signed'({12'b0, estimate_count} * 20'(GAIN_SCALE)));
            denominator <= $signed({4'b0, {8'b0, estimate_count} * {8'b0, gain_active}});
          end else if (estimate_step == 4'd2 || tap_error < tap_error_best) begin
            tap_error_best <= tap_error;
            tap_best       <= 3'(TapMiddle + tap_offset_tested);
          end
        end
      end

      // a lock point beyond the taps fails the calibration with the band that was found
      if (state == TapEstimate && state_next == Failed) begin
        cal_failed <= 1'b1;
        cal_band   <= band_current;
        cal_code   <= '0;
      end

      // gain counts
      if (state == GainCount && timer == '0) begin
        if (!sinking) begin
          count_high <= count;
          sinking    <= 1'b1;
        end else begin
          // code = round(K / D) = floor((2K + D) / 2D), by repeated subtraction
          difference_positive <= count_high > count;
          remainder <= (WIDTH+2)'(2 * GAIN_CONSTANT) + (WIDTH+2)'(count_high - count);
          divisor   <= {1'b0, count_high - count, 1'b0};
          quotient  <= '0;
        end
      end

      if (state == Divide && state_next == Divide && !divide_done) begin
        remainder <= remainder - divisor;
        quotient  <= quotient + 1'b1;
      end

      // close: preset released and pump enabled at the next edge
      if (state == Divide && state_next == Track) begin
        cal_done <= 1'b1;
        cal_band <= band_current;
        cal_code <= code_found;
        clamped  <= code_clamped;
      end

      // A recount returns to the settle of the count that the gap touched. It comes last, so that
      // it overrides the band step and the count's end above.
      if (recount) begin
        guard        <= '0;
        band_current <= recount_band;
        sinking      <= recount_gain && recount_sinking;
        timer        <= recount_gain ? TimerWidth'(GAIN_SETTLE_CYCLES - 1)
                                     : TimerWidth'(BAND_SETTLE_CYCLES - 1);
      end
    end
  end

  // outputs, registered from the next state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd        <= 1'b1;
      cp_en     <= 1'b0;
      code      <= '0;
      preset_en <= 1'b0;
      tap       <= 3'(TapMiddle);
      step      <= StepNone;
      ldo_pre   <= 1'b0;
      ring_en   <= 1'b0;
      band      <= 3'(BAND_MAX);
      m         <= 4'(M_MAX);
      sel       <= 1'b0;
      out_en    <= 1'b1;
    end else begin
      sel <= 1'b0;
      case (state_next)
        Off: begin
          pd        <= 1'b1;
          cp_en     <= 1'b0;
          preset_en <= 1'b0;
          ldo_pre   <= 1'b0;
          ring_en   <= 1'b0;
          out_en    <= 1'b0;
        end
        BiasUp: begin
          pd        <= 1'b0;
          cp_en     <= 1'b0;
          preset_en <= 1'b0;
          ldo_pre   <= 1'b0;
          ring_en   <= 1'b0;
          out_en    <= 1'b1;
        end
        Precharge: begin
          ldo_pre   <= 1'b1;
          ring_en   <= 1'b1;
          preset_en <= 1'b1;
          tap       <= 3'(TapMiddle);
          step      <= StepNone;
        end
        BandSettle, BandCount, BandCheck: begin
          ldo_pre   <= 1'b0;
          ring_en   <= 1'b1;
          cp_en     <= 1'b0;
          preset_en <= 1'b1;
          tap       <= 3'(TapMiddle);
          step      <= StepNone;
          if (state == Precharge || state == Handover) begin
            band <= band_override ? band_forced : 3'(BAND_MAX);
            m    <= div_m;
          end else if (recount) begin
            band <= recount_band;
          end else if (state == BandCheck && state_next == BandSettle) begin
            band <= band_current - 1'b1;
          end
        end
        TapEstimate: ;
        GainSettle: begin
          band <= band_current;
          tap  <= tap_best;
          if (recount) step <= recount_sinking ? StepSink : StepSource;
          else if (state == TapEstimate) step <= StepSource;
          else if (state == GainCount) step <= StepSink;
        end
        Divide: ;
        Track: begin
          if (state != Track) begin
            preset_en <= 1'b0;
            step      <= StepNone;
            cp_en     <= 1'b1;
            code      <= code_override_active ? code_forced_active : code_found;
          end else begin
            // A stalled divider leaves the PFD holding UP, so the pump is gated until FB runs.
            cp_en <= !stalled;
          end
          sel <= locked && mode == ModeRun;
        end
        Failed: begin
          if (state != Failed) begin
            cp_en     <= 1'b0;
            preset_en <= 1'b1;
            tap       <= 3'(TapMiddle);
            step      <= StepNone;
            band      <= band_current;
          end
        end
        Handover, Shutdown: begin
          if (state_next == Shutdown) out_en <= 1'b0;
        end
        default: ;
      endcase
    end
  end

  assign state_code = state;
  assign busy = state != Off && state != Track && state != Failed;

endmodule
