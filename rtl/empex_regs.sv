module empex_regs (
  input  logic       clk,
  input  logic       rstn,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  input  logic       lock,
  input  logic       lol_set,
  input  logic       lor,
  input  logic       search_fail,
  input  logic [3:0] band,
  output logic       mode_ovr,
  output logic       mode_val,
  output logic       band_ovr,
  output logic [3:0] band_val,
  output logic [1:0] pump_code,
  output logic       out_auto,
  output logic       lol
);

  localparam logic [1:0] MODE = 2'd0;
  localparam logic [1:0] BAND = 2'd1;
  localparam logic [1:0] PUMP = 2'd2;
  localparam logic [1:0] STATUS = 2'd3;

  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      mode_ovr <= 1'b0;
      mode_val <= 1'b0;
      band_ovr <= 1'b0;
      band_val <= '0;
      pump_code <= 2'b01;
      out_auto <= 1'b1;
    end else if (reg_we) begin
      case (reg_addr)
        MODE: {mode_ovr, mode_val} <= reg_wdata[1:0];
        BAND: {band_ovr, band_val} <= reg_wdata[4:0];
        PUMP: {pump_code, out_auto} <= reg_wdata[2:0];
        default: ;
      endcase
    end
  end

  // sticky until a one is written to it
  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) lol <= 1'b0;
    else if (lol_set) lol <= 1'b1;
    else if (reg_we && reg_addr == STATUS && reg_wdata[6]) lol <= 1'b0;
  end

  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        MODE: reg_rdata <= {6'd0, mode_ovr, mode_val};
        BAND: reg_rdata <= {3'd0, band_ovr, band_val};
        PUMP: reg_rdata <= {5'd0, pump_code, out_auto};
        default: reg_rdata <= {lock, lol, lor, search_fail, band};
      endcase
    end
  end

endmodule
