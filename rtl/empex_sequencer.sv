module empex_sequencer (
  input  logic       clk,
  input  logic       rstn,
  input  logic       bias_ok,
  input  logic       ring_ready,
  input  logic       lor,
  input  logic       mode,
  input  logic       band_ovr,
  input  logic [3:0] band_val,
  input  logic       out_auto,
  input  logic       lock,
  input  logic       search_done,
  input  logic       search_failed,
  output logic       preset,
  output logic       div_rstn,
  output logic       div_mode,
  output logic       pump_on,
  output logic       out_en,
  output logic       band_load,
  output logic [3:0] band_value,
  output logic       search_start,
  output logic       search_fail
);

  localparam logic [3:0] PRESET_CYCLES = 4'd8;
  localparam logic [3:0] STOP_CYCLES = 4'd2;
  localparam logic [3:0] PRESET_BAND = 4'b1000;

  typedef enum logic [2:0] {PRESET, SEARCH, TRACK, FAIL, LOST, STOP} state_t;

  state_t     state;
  logic [3:0] timer;
  logic       applied_ovr;
  logic [3:0] applied_band;
  logic       restart;

  // a new mode, a new band override or a bias dip restarts the sequence
  assign restart = mode != div_mode || band_ovr != applied_ovr ||
                   (band_ovr && band_val != applied_band) || !bias_ok;

  assign pump_on = state == TRACK;
  assign band_load = state == PRESET;
  assign band_value = band_ovr ? band_val : PRESET_BAND;

  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      state <= PRESET;
      timer <= '0;
      preset <= 1'b1;
      div_rstn <= 1'b0;
      div_mode <= 1'b1;
      out_en <= 1'b0;
      search_start <= 1'b0;
      search_fail <= 1'b0;
      applied_ovr <= 1'b0;
      applied_band <= '0;
    end else begin
      search_start <= 1'b0;
      if (timer != 4'd15) timer <= timer + 4'd1;

      case (state)
        // The preset is counted only while bias_ok is high, because the filter's preset
        // buffer runs from the bias.
        PRESET: begin
          preset <= 1'b1;
          div_rstn <= 1'b0;
          out_en <= 1'b0;
          div_mode <= mode;
          if (!bias_ok) timer <= '0;
          if (timer >= PRESET_CYCLES - 4'd1 && ring_ready && !lor) begin
            div_rstn <= 1'b1;
            search_fail <= 1'b0;
            applied_ovr <= band_ovr;
            applied_band <= band_val;
            if (band_ovr) begin
              preset <= 1'b0;
              state <= TRACK;
            end else begin
              search_start <= 1'b1;
              state <= SEARCH;
            end
          end
        end

        SEARCH: begin
          if (lor) begin
            state <= LOST;
          end else if (restart) begin
            state <= STOP;
            timer <= '0;
          end else if (search_done) begin
            if (search_failed) begin
              search_fail <= 1'b1;
              state <= FAIL;
            end else begin
              preset <= 1'b0;
              state <= TRACK;
            end
          end
        end

        TRACK: begin
          if (lor) begin
            state <= LOST;
          end else if (restart) begin
            out_en <= 1'b0;
            state <= STOP;
            timer <= '0;
          end else begin
            out_en <= lock && out_auto;
          end
        end

        FAIL: begin
          if (lor) state <= LOST;
          else if (restart) begin
            state <= STOP;
            timer <= '0;
          end
        end

        // everything holds until the reference is back
        LOST: begin
          if (!lor) begin
            out_en <= 1'b0;
            state <= STOP;
            timer <= '0;
          end
        end

        // the phases stop before vctrl or the band moves
        STOP: begin
          out_en <= 1'b0;
          if (timer >= STOP_CYCLES - 4'd1) begin
            preset <= 1'b1;
            div_rstn <= 1'b0;
            state <= PRESET;
            timer <= '0;
          end
        end

        default: state <= PRESET;
      endcase
    end
  end

endmodule
