module empex_fb_count (
  input  logic       fb_clk,
  input  logic       fb_rstn,
  input  logic       ref_clk,
  input  logic       ref_rstn,
  output logic [7:0] total
);

  logic [7:0] binary;
  logic [7:0] gray;
  logic [7:0] gray_ref;
  logic [7:0] decoded;

  // fb_clk edge count, Gray coded for the crossing
  always_ff @(posedge fb_clk or negedge fb_rstn) begin
    if (!fb_rstn) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= binary + 8'd1;
      gray <= (binary + 8'd1) ^ ((binary + 8'd1) >> 1);
    end
  end

  empex_sync #(.WIDTH(8)) gray_sync (
    .clk(ref_clk), .rstn(ref_rstn), .d(gray), .q(gray_ref)
  );

  for (genvar i = 0; i < 8; i++) begin : decode
    assign decoded[i] = ^gray_ref[7:i];
  end

  always_ff @(posedge ref_clk or negedge ref_rstn) begin
    if (!ref_rstn) total <= '0;
    else total <= decoded;
  end

endmodule
