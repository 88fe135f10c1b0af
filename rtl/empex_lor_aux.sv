module empex_lor_aux (
  input  logic ref_clk,
  input  logic ref_rstn,
  input  logic aux_clk,
  input  logic aux_rstn,
  output logic lor
);

  localparam logic [4:0] TIMEOUT = 5'd16;

  logic [2:0] divider;
  logic       flag;
  logic       flag_aux;
  logic       previous;
  logic       toggle;
  logic [4:0] quiet;
  logic       seen;

  // ref_clk divided by 16. The divider leaves reset at 7 so that the flag toggles on the
  // first ref_clk edge, long before a fast aux_clk could time out at start-up.
  always_ff @(posedge ref_clk or negedge ref_rstn) begin
    if (!ref_rstn) begin
      divider <= 3'd7;
      flag <= 1'b0;
    end else begin
      divider <= divider + 3'd1;
      if (divider == 3'd7) flag <= !flag;
    end
  end

  empex_sync flag_sync (.clk(aux_clk), .rstn(aux_rstn), .d(flag), .q(flag_aux));

  assign toggle = flag_aux != previous;

  // timeout, then two toggles inside one timeout to clear
  always_ff @(posedge aux_clk or negedge aux_rstn) begin
    if (!aux_rstn) begin
      previous <= 1'b0;
      quiet <= '0;
      seen <= 1'b0;
      lor <= 1'b0;
    end else begin
      previous <= flag_aux;

      if (toggle) quiet <= '0;
      else if (quiet != TIMEOUT) quiet <= quiet + 5'd1;

      if (!lor) begin
        seen <= 1'b0;
        if (!toggle && quiet == TIMEOUT - 5'd1) lor <= 1'b1;
      end else if (toggle) begin
        seen <= !seen;
        if (seen) lor <= 1'b0;
      end else if (quiet == TIMEOUT - 5'd1) begin
        seen <= 1'b0;
      end
    end
  end

endmodule
