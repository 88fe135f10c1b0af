module empex_lock (
  input  logic       clk,
  input  logic       rstn,
  input  logic       enable,
  input  logic       win_up,
  input  logic       win_dn,
  input  logic [7:0] fb_total,
  output logic       lock,
  output logic       lol_set
);

  localparam logic [7:0] COUNT_LOW = 8'd31;
  localparam logic [7:0] COUNT_HIGH = 8'd33;
  localparam logic [4:0] CLEAN_CYCLES = 5'd16;
  localparam logic [2:0] MISSED_CYCLES = 3'd4;

  logic       started;
  logic [4:0] timer;
  logic [7:0] window_start;
  logic [7:0] count;
  logic       frequency_ok;
  logic [4:0] clean_run;
  logic [2:0] miss_run;
  logic       clean;

  assign count = fb_total - window_start;
  assign clean = !win_up && !win_dn;

  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      started <= 1'b0;
      timer <= '0;
      window_start <= '0;
      frequency_ok <= 1'b0;
      clean_run <= '0;
      miss_run <= '0;
      lock <= 1'b0;
      lol_set <= 1'b0;
    end else if (!enable) begin
      started <= 1'b0;
      timer <= '0;
      frequency_ok <= 1'b0;
      clean_run <= '0;
      miss_run <= '0;
      lock <= 1'b0;
      lol_set <= 1'b0;
    end else begin
      lol_set <= 1'b0;

      // back-to-back frequency windows of 32 ref_clk cycles
      timer <= timer + 5'd1;
      if (!started) begin
        started <= 1'b1;
        timer <= '0;
        window_start <= fb_total;
      end else if (timer == 5'd31) begin
        frequency_ok <= count >= COUNT_LOW && count <= COUNT_HIGH;
        window_start <= fb_total;
      end

      // lock after a good count and then clean windows
      if (!lock) begin
        miss_run <= '0;
        if (frequency_ok && clean) begin
          clean_run <= clean_run + 5'd1;
          if (clean_run == CLEAN_CYCLES - 5'd1) lock <= 1'b1;
        end else begin
          clean_run <= '0;
        end
      end else if (clean) begin
        miss_run <= '0;
      end else if (miss_run == MISSED_CYCLES - 3'd1) begin
        lock <= 1'b0;
        lol_set <= 1'b1;
        frequency_ok <= 1'b0;
        clean_run <= '0;
        miss_run <= '0;
      end else begin
        miss_run <= miss_run + 3'd1;
      end
    end
  end

endmodule
