module empex_ctrl (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       aux_clk,
  input  logic       resetn,
  input  logic       bias_ok,
  input  logic       win_up,
  input  logic       win_dn,
  input  logic       mode,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [3:0] band,
  output logic [1:0] pump_code,
  output logic       pump_en,
  output logic       preset,
  output logic       div_rstn,
  output logic       div_mode,
  output logic       out_en,
  output logic       lock,
  output logic       lol,
  output logic       lor
);

  logic ref_rstn;
  logic fb_rstn;
  logic ring_rstn;
  logic aux_rstn;

  logic bias_ok_ref;
  logic mode_ref;
  logic win_up_ref;
  logic win_dn_ref;
  logic lor_fb;
  logic lor_aux;
  logic lor_fb_ref;
  logic lor_aux_ref;
  logic lor_ref;
  logic ring_ready;
  logic ring_ready_ref;

  logic       mode_ovr;
  logic       mode_val;
  logic       band_ovr;
  logic [3:0] band_val;
  logic       out_auto;

  logic [7:0] fb_total;
  logic       pump_on;
  logic       band_load;
  logic [3:0] band_value;
  logic       search_start;
  logic       search_done;
  logic       search_failed;
  logic       search_fail;
  logic       lock_ref;
  logic       lol_set;

  // The aux_clk domain is also held while bias_ok is low, as the ring is, so that the count of
  // 16 aux_clk cycles starts again after a supply dip.
  assign ring_rstn = resetn && bias_ok;

  // reset release in each domain
  empex_sync ref_reset (.clk(ref_clk), .rstn(resetn), .d(1'b1), .q(ref_rstn));
  empex_sync fb_reset (.clk(fb_clk), .rstn(resetn), .d(1'b1), .q(fb_rstn));
  empex_sync aux_reset (.clk(aux_clk), .rstn(ring_rstn), .d(1'b1), .q(aux_rstn));

  // inputs into the ref_clk domain
  empex_sync #(.WIDTH(6)) input_sync (
    .clk(ref_clk), .rstn(ref_rstn),
    .d({bias_ok, mode, win_up, win_dn, lor_fb, lor_aux}),
    .q({bias_ok_ref, mode_ref, win_up_ref, win_dn_ref, lor_fb_ref, lor_aux_ref})
  );
  empex_sync ready_sync (.clk(ref_clk), .rstn(ref_rstn), .d(ring_ready), .q(ring_ready_ref));

  assign lor_ref = lor_fb_ref || lor_aux_ref;

  empex_ring_ready ring_ready_count (.aux_clk(aux_clk), .aux_rstn(aux_rstn), .ready(ring_ready));

  empex_fb_count fb_count (
    .fb_clk(fb_clk), .fb_rstn(fb_rstn), .ref_clk(ref_clk), .ref_rstn(ref_rstn), .total(fb_total)
  );

  // armed in lock only, since a feedback far off the reference can miss two toggles
  empex_lor_fb lor_fb_detect (
    .ref_clk(ref_clk), .ref_rstn(ref_rstn), .fb_clk(fb_clk), .fb_rstn(fb_rstn),
    .arm(lock_ref), .lor(lor_fb)
  );

  empex_lor_aux lor_aux_detect (
    .ref_clk(ref_clk), .ref_rstn(ref_rstn), .aux_clk(aux_clk), .aux_rstn(aux_rstn), .lor(lor_aux)
  );

  empex_regs regs (
    .clk(ref_clk), .rstn(ref_rstn),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .lock(lock_ref && !lor_ref), .lol_set(lol_set), .lor(lor_ref), .search_fail(search_fail),
    .band(band),
    .mode_ovr(mode_ovr), .mode_val(mode_val), .band_ovr(band_ovr), .band_val(band_val),
    .pump_code(pump_code), .out_auto(out_auto), .lol(lol)
  );

  empex_sequencer sequencer (
    .clk(ref_clk), .rstn(ref_rstn),
    .bias_ok(bias_ok_ref), .ring_ready(ring_ready_ref), .lor(lor_ref),
    .mode(mode_ovr ? mode_val : mode_ref),
    .band_ovr(band_ovr), .band_val(band_val), .out_auto(out_auto),
    .lock(lock_ref), .search_done(search_done), .search_failed(search_failed),
    .preset(preset), .div_rstn(div_rstn), .div_mode(div_mode), .pump_on(pump_on),
    .out_en(out_en), .band_load(band_load), .band_value(band_value),
    .search_start(search_start), .search_fail(search_fail)
  );

  empex_search search (
    .clk(ref_clk), .rstn(ref_rstn),
    .start(search_start), .load(band_load), .load_band(band_value), .fb_total(fb_total),
    .band(band), .done(search_done), .fail(search_failed)
  );

  empex_lock lock_detect (
    .clk(ref_clk), .rstn(ref_rstn), .enable(pump_on && !lor_ref),
    .win_up(win_up_ref), .win_dn(win_dn_ref), .fb_total(fb_total),
    .lock(lock_ref), .lol_set(lol_set)
  );

  // Loss of reference acts here without a ref_clk edge, because ref_clk is what was lost.
  assign lor = lor_fb || lor_aux;
  assign lock = lock_ref && !lor;
  assign pump_en = pump_on && !lor;

endmodule
