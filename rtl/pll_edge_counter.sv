// Divider-edge counter: Gray count on FB, read in the reference domain through two flops
module pll_edge_counter #(
    parameter int WIDTH = 12
) (
    input  logic             fb,
    input  logic             fb_rst_n,
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    output logic [WIDTH-1:0] edges
);

  logic [WIDTH-1:0] binary_fb;
  logic [WIDTH-1:0] gray_fb;
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] binary_sync;

  // The Gray register follows the binary one an edge later, so that the incrementer alone sets
  // the divider domain's speed. The lag is the same at both ends of a window.
  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      binary_fb <= '0;
      gray_fb   <= '0;
    end else begin
      binary_fb <= binary_fb + 1'b1;
      gray_fb   <= binary_fb ^ (binary_fb >> 1);
    end
  end

  // reference domain, with the binary count registered after the Gray decode
  always_comb begin
    binary_sync[WIDTH-1] = gray_sync[WIDTH-1];
    for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--)
      binary_sync[bit_index] = binary_sync[bit_index+1] ^ gray_sync[bit_index];
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      edges     <= '0;
    end else begin
      gray_meta <= gray_fb;
      gray_sync <= gray_meta;
      edges     <= binary_sync;
    end
  end

endmodule
