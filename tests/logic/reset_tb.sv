`timescale 1ps / 1ps

module reset_tb;

  logic       ref_clk = 1'b0;
  logic       fb_clk = 1'b0;
  logic       aux_clk = 1'b0;
  logic       resetn;
  logic       bias_ok;
  logic       win_up = 1'b0;
  logic       win_dn = 1'b0;
  logic       mode = 1'b1;
  logic [1:0] reg_addr = 2'd3;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic       running = 1'b0;

  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [1:0] pump_code;
  logic       pump_en;
  logic       preset;
  logic       div_rstn;
  logic       div_mode;
  logic       out_en;
  logic       lock;
  logic       lol;
  logic       lor;

  int unknown_outputs = 0;
  int checked_bits = 0;

  empex_ctrl dut (.*);

  // 62.5 MHz reference, fb_clk a little slow, aux_clk at 40 MHz
  always #8000 if (running) ref_clk = !ref_clk;
  always #8300 if (running) fb_clk = !fb_clk;
  always #12500 if (running) aux_clk = !aux_clk;

  task automatic check(input string when);
    logic [21:0] outputs;
    int unknown;
    outputs = {reg_rdata, band, pump_code, pump_en, preset, div_rstn, div_mode, out_en, lock, lol,
               lor};
    unknown = 0;
    foreach (outputs[i]) if ($isunknown(outputs[i])) unknown++;
    checked_bits += $bits(outputs);
    unknown_outputs += unknown;
    $display("%s: %0d of %0d output bits unknown (%b)", when, unknown, $bits(outputs), outputs);
  endtask

  // resetn and bias_ok come up unknown and are then pulled low, as at power-up
  initial begin
    #100;
    resetn = 1'b0;
    bias_ok = 1'b0;
    #900;
    check("reset held, no clock yet");

    running = 1'b1;
    bias_ok = 1'b1;
    #500000;
    check("reset held, clocks running");

    // release between edges with the clocks stopped
    running = 1'b0;
    #20000;
    resetn = 1'b1;
    #20000;
    check("reset released, before the first clocks");

    running = 1'b1;
    #2000000;
    check("reset released, clocks running");

    $display("checked_bits = %0d", checked_bits);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
