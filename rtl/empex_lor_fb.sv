module empex_lor_fb (
  input  logic ref_clk,
  input  logic ref_rstn,
  input  logic fb_clk,
  input  logic fb_rstn,
  input  logic arm,
  output logic lor
);

  logic       flag;
  logic       armed;
  logic       sample;
  logic       resolved;
  logic [1:0] quiet;

  // ref_clk divided by 2
  always_ff @(posedge ref_clk or negedge ref_rstn) begin
    if (!ref_rstn) flag <= 1'b0;
    else flag <= !flag;
  end

  empex_sync arm_sync (.clk(fb_clk), .rstn(fb_rstn), .d(arm), .q(armed));

  // The flag is taken on the falling fb_clk edge, half a period away from its toggle in lock,
  // and compared on the rising edge with the sample before it. The first flop gets half a
  // period to resolve, which is what keeps the trip within two fb_clk cycles of a missing edge.
  always_ff @(negedge fb_clk or negedge fb_rstn) begin
    if (!fb_rstn) sample <= 1'b0;
    else sample <= flag;
  end

  always_ff @(posedge fb_clk or negedge fb_rstn) begin
    if (!fb_rstn) begin
      resolved <= 1'b0;
      quiet <= '0;
      lor <= 1'b0;
    end else begin
      resolved <= sample;
      if (!armed) begin
        quiet <= '0;
        lor <= 1'b0;
      end else if (sample != resolved) begin
        quiet <= '0;
      end else if (quiet == 2'd1) begin
        quiet <= 2'd2;
        lor <= 1'b1;
      end else if (quiet == 2'd0) begin
        quiet <= 2'd1;
      end
    end
  end

endmodule
