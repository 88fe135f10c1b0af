module empex_ring_ready (
  input  logic aux_clk,
  input  logic aux_rstn,
  output logic ready
);

  logic [4:0] cycles;

  always_ff @(posedge aux_clk or negedge aux_rstn) begin
    if (!aux_rstn) begin
      cycles <= '0;
      ready <= 1'b0;
    end else if (!ready) begin
      cycles <= cycles + 5'd1;
      if (cycles == 5'd15) ready <= 1'b1;
    end
  end

endmodule
