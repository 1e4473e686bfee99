// Lock, loss-of-lock and divider-stall detector on windows of LOCK_WINDOW_CYCLES reference cycles
module pll_lock_detect
  import pll_pkg::*;
#(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic [WIDTH-1:0] edges,
    output logic             locked,
    output logic             lost,
    output logic             stalled
);

  localparam int TimerWidth = $clog2(LOCK_WINDOW_CYCLES);

  logic [TimerWidth-1:0]        timer;
  logic [WIDTH-1:0]             start;
  logic [WIDTH-1:0]             count;
  logic [WIDTH-1:0]             error;
  logic [$clog2(LOCK_WINDOWS):0] good;

  assign count = edges - start;
  assign error = (count >= WIDTH'(LOCK_WINDOW_CYCLES)) ? count - WIDTH'(LOCK_WINDOW_CYCLES)
                                                      : WIDTH'(LOCK_WINDOW_CYCLES) - count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer   <= '0;
      start   <= '0;
      good    <= '0;
      locked  <= 1'b0;
      lost    <= 1'b0;
      stalled <= 1'b0;
    end else if (!enable) begin
      timer   <= '0;
      start   <= edges;
      good    <= '0;
      locked  <= 1'b0;
      lost    <= 1'b0;
      stalled <= 1'b0;
    end else begin
      lost  <= 1'b0;
      timer <= timer + 1'b1;

      // a whole window without a divider edge, held until the next edge
      if (count != '0) stalled <= 1'b0;
      else if (timer == TimerWidth'(LOCK_WINDOW_CYCLES - 1)) stalled <= 1'b1;

      if (timer == TimerWidth'(LOCK_WINDOW_CYCLES - 1)) begin
        start <= edges;

        // lock after LOCK_WINDOWS good windows in a row
        if (error <= WIDTH'(LOCK_TOLERANCE)) begin
          if (good == ($clog2(LOCK_WINDOWS)+1)'(LOCK_WINDOWS - 1)) locked <= 1'b1;
          else good <= good + 1'b1;
        end else begin
          good <= '0;
        end

        // loss of lock
        if (locked && error > WIDTH'(UNLOCK_TOLERANCE)) begin
          locked <= 1'b0;
          lost   <= 1'b1;
        end
      end
    end
  end

endmodule
