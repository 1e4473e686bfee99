// d_cosim wrapper of the edge counter and lock detector, one reset for both clock domains
`timescale 1ps / 1ps
module lock_top (
    input  logic ref_clk,
    input  logic fb,
    input  logic rst_n,
    input  logic enable,
    output logic locked,
    output logic lost
);

  localparam int Width = 12;

  logic [Width-1:0] edges;

  pll_edge_counter #(.WIDTH(Width)) u_counter (
      .fb       (fb),
      .fb_rst_n (rst_n),
      .ref_clk  (ref_clk),
      .ref_rst_n(rst_n),
      .edges    (edges)
  );

  pll_lock_detect #(.WIDTH(Width)) u_lock (
      .clk   (ref_clk),
      .rst_n (rst_n),
      .enable(enable),
      .edges (edges),
      .locked(locked),
      .lost  (lost)
  );

endmodule
