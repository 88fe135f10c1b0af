module empex_search (
  input  logic       clk,
  input  logic       rstn,
  input  logic       start,
  input  logic       load,
  input  logic [3:0] load_band,
  input  logic [7:0] fb_total,
  output logic [3:0] band,
  output logic       done,
  output logic       fail
);

  localparam logic [3:0] PRESET_BAND = 4'b1000;
  localparam logic [7:0] TARGET = 8'd32;
  localparam logic [7:0] SLOWER_FROM = 8'd33;
  localparam logic [7:0] FAIL_BELOW = 8'd28;
  localparam logic [7:0] FAIL_ABOVE = 8'd36;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, VERIFY_SETTLE, VERIFY_COUNT, CHECK} state_t;

  state_t state;
  logic [1:0] bit_index;
  logic [4:0] timer;
  logic [7:0] window_start;
  logic [7:0] trial_count;
  logic [7:0] kept_count;
  logic [7:0] final_count;
  logic       kept_any;
  logic       moved;
  logic [7:0] count;
  logic       fast;
  logic [3:0] kept_band;

  assign count = fb_total - window_start;
  assign fast = count >= TARGET;

  always_comb begin
    kept_band = band;
    kept_band[bit_index] = fast;
  end

  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      state <= IDLE;
      band <= PRESET_BAND;
      bit_index <= 2'd3;
      timer <= '0;
      window_start <= '0;
      trial_count <= '0;
      kept_count <= '0;
      kept_any <= 1'b0;
      moved <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      final_count <= '0;
    end else begin
      done <= 1'b0;
      timer <= timer + 5'd1;

      if (load) begin
        state <= IDLE;
        band <= load_band;
        fail <= 1'b0;
      end else if (start) begin
        state <= SETTLE;
        band <= PRESET_BAND;
        bit_index <= 2'd3;
        timer <= '0;
        kept_any <= 1'b0;
        moved <= 1'b0;
        fail <= 1'b0;
      end else begin
        case (state)
          SETTLE, VERIFY_SETTLE: begin
            if (timer == 5'd1) begin
              window_start <= fb_total;
              timer <= '0;
              if (state == SETTLE) state <= COUNT;
              else state <= VERIFY_COUNT;
            end
          end

          // binary step, the bit stays set while the ring counts fast
          COUNT: begin
            if (timer == 5'd31) begin
              trial_count <= count;
              band <= kept_band;
              timer <= '0;
              if (fast) begin
                kept_count <= count;
                kept_any <= 1'b1;
              end
              if (bit_index != 2'd0) begin
                band[bit_index - 2'd1] <= 1'b1;
                bit_index <= bit_index - 2'd1;
                state <= SETTLE;
              end else if (fast) begin
                final_count <= count;
                state <= CHECK;
              end else if (kept_any) begin
                final_count <= kept_count;
                state <= CHECK;
              end else begin
                state <= VERIFY_SETTLE;
              end
            end
          end

          VERIFY_COUNT: begin
            if (timer == 5'd31) begin
              final_count <= count;
              state <= CHECK;
            end
          end

          // The count of the band above an even code is the last trial's, so only an odd
          // code needs one more window after the move.
          CHECK: begin
            if (!moved && final_count >= SLOWER_FROM && band != 4'b1111) begin
              moved <= 1'b1;
              band <= band + 4'd1;
              timer <= '0;
              if (!band[0]) final_count <= trial_count;
              else state <= VERIFY_SETTLE;
            end else begin
              fail <= final_count < FAIL_BELOW || final_count > FAIL_ABOVE;
              done <= 1'b1;
              state <= IDLE;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
