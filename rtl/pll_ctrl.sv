`timescale 1ns / 1ps

module pll_ctrl (
  input  logic        ref_clk,
  input  logic        dck,
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [23:0] reg_wdata,
  output logic [23:0] reg_rdata,
  input  logic        sign,
  input  logic        dacen,
  input  logic [4:0]  count,
  output logic        pd,
  output logic [1:0]  sel,
  output logic        hold,
  output logic        fcount_en,
  output logic [4:0]  band,
  output logic [3:0]  icp,
  output logic [5:0]  gain_trim,
  output logic [5:0]  offset_trim,
  output logic [6:0]  therm,
  output logic [2:0]  bin,
  output logic [4:0]  p,
  output logic        lock,
  output logic        tune_release
);

  localparam logic [20:0] WORD_RESET = 21'(19 * 65536 + 20480);
  localparam int KVCO_CYCLES = 48;

  logic [1:0]  ref_reset_sync;
  logic [1:0]  dck_reset_sync;
  logic        ref_rst_n;
  logic        dck_rst_n;
  logic        dck_release;

  logic [20:0] word;
  logic        cancel;
  logic        calibrate;
  logic        rerun;
  logic        band_override_en;
  logic        pump_override_en;
  logic [4:0]  band_override;
  logic [3:0]  pump_override;
  logic        restart;

  logic [3:0]  state;
  logic [4:0]  ring_step;
  logic        ring_count;
  logic        ring_timeout;
  logic        follow;
  logic        divider_held;
  logic        modulator_preset;
  logic [20:0] start_word;
  logic        start_cancel;
  logic        modulator_starting;
  logic        search_fcount_en;
  logic [1:0]  search_sel;
  logic        search_start;
  logic        search_abort;
  logic        search_busy;
  logic        search_kvco;
  logic        detect_enable;
  logic        locked;
  logic        cal_run;
  logic        cal_start;
  logic        range_valid;
  logic [9:0]  count_low;
  logic [9:0]  count_high;
  logic [4:0]  search_band;
  logic [3:0]  search_icp;

  logic [20:0] dck_word;
  logic        dck_cancel;
  logic        dck_cal_run;
  logic        dck_cal_start;
  logic [5:0]  code;
  logic signed [17:0] err;
  logic        lms_done;
  logic        lms_rail;
  logic        lms_started;
  logic [8:0]  lms_updates;

  logic [5:0]  ref_gain_trim;
  logic [5:0]  ref_offset_trim;
  logic        ref_done;
  logic        ref_rail;
  logic        ref_started;
  logic        cal_done;

  // reset, asserted at once and released on each clock
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge dck or negedge rst_n)
    if (!rst_n) dck_reset_sync <= 2'b00;
    else        dck_reset_sync <= {dck_reset_sync[0], 1'b1};

  // the divider is held from reset, so dck has no edge before the loop closes; the dck
  // domain leaves reset from the reference domain in hold, after bias settle, and its
  // first clock is the modulator's first step
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)            dck_release <= 1'b0;
    else if (divider_held) dck_release <= 1'b1;

  assign ref_rst_n = ref_reset_sync[1];
  assign dck_rst_n = dck_reset_sync[1] || dck_release;

  // reference domain
  regs #(.KVCO_CYCLES(KVCO_CYCLES)) registers (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
    .lock, .state, .cal_done, .rail(ref_rail), .ring_timeout, .band, .icp,
    .gain_trim(ref_gain_trim), .offset_trim(ref_offset_trim),
    .range_valid, .count_low, .count_high,
    .word, .cancel, .calibrate, .rerun,
    .band_override_en, .pump_override_en, .band_override, .pump_override,
    .restart
  );

  sequencer control (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .restart, .rerun,
    .skip_search(band_override_en), .skip_kvco(pump_override_en),
    .calibrate, .search_busy, .search_kvco, .locked, .cal_done, .ring_step,
    .state, .search_start, .search_abort, .hold, .pd, .ring_count, .ring_timeout,
    .follow, .divider_held, .preset(modulator_preset), .detect_enable,
    .cal_run, .cal_start, .lock, .tune_release
  );

  band_search #(.KVCO_CYCLES(KVCO_CYCLES)) search (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .start(search_start), .abort(search_abort),
    .skip_search(band_override_en), .skip_kvco(pump_override_en),
    .band_preset(band_override), .word, .count, .ring_step,
    .band(search_band), .icp(search_icp), .sel(search_sel), .fcount_en(search_fcount_en),
    .busy(search_busy), .kvco(search_kvco),
    .range_valid, .count_low, .count_high
  );

  // fcount counts the ring in bias settle too; the presets return to 0.85 V once the
  // vpre buffer is off
  assign fcount_en = search_fcount_en || ring_count;
  assign sel       = pd ? 2'b01 : search_sel;

  // the modulator's start word, taken while the divider is held and frozen a reference
  // period before hold falls
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)  {start_word, start_cancel} <= {WORD_RESET, 1'b1};
    else if (follow) {start_word, start_cancel} <= {word, cancel};

  lock_detect detect (
    .clk(ref_clk), .rst_n(ref_rst_n), .enable(detect_enable), .dacen, .locked
  );

  assign band = band_override_en ? band_override : search_band;
  assign icp  = pump_override_en ? pump_override : search_icp;

  // a done flag counts only when it answers the calibration asked last
  assign cal_done = ref_done && ref_started == cal_start;

  // domain crossings
  handshake #(
    .WIDTH(24),
    .RESET_VALUE({WORD_RESET, 1'b1, 1'b0, 1'b0})
  ) to_dck (
    .src_clk(ref_clk), .src_rst_n(ref_rst_n), .src_follow(follow),
    .src_data({word, cancel, cal_run, cal_start}),
    .dst_clk(dck), .dst_rst_n(dck_rst_n), .dst_load(modulator_starting),
    .load_data({start_word, start_cancel, 1'b0, dck_cal_start}),
    .dst_data({dck_word, dck_cancel, dck_cal_run, dck_cal_start})
  );

  handshake #(
    .WIDTH(15)
  ) to_ref (
    .src_clk(dck), .src_rst_n(dck_rst_n), .src_follow(1'b0),
    .src_data({gain_trim, offset_trim, lms_done, lms_rail, lms_started}),
    .dst_clk(ref_clk), .dst_rst_n(ref_rst_n), .dst_load(1'b0), .load_data('0),
    .dst_data({ref_gain_trim, ref_offset_trim, ref_done, ref_rail, ref_started})
  );

  // dck domain
  dsm modulator (
    .clk(dck), .rst_n(dck_rst_n),
    .preset(modulator_preset), .start_word,
    .word(dck_word), .cancel(dck_cancel), .starting(modulator_starting),
    .therm, .bin, .p, .code, .err
  );

  lms calibration (
    .clk(dck), .rst_n(dck_rst_n),
    .run(dck_cal_run), .start(dck_cal_start),
    .err, .sign,
    .gain_trim, .offset_trim,
    .done(lms_done), .rail(lms_rail), .started(lms_started), .updates(lms_updates)
  );

endmodule
