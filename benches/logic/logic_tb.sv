`timescale 1ns / 1fs

module logic_tb;

  localparam int TRIM_STEP = 9830;
  localparam logic [3:0] SETTLE = 4'd1;
  localparam logic [3:0] HOLD = 4'd2;
  localparam logic [3:0] SEARCH = 4'd3;
  localparam logic [3:0] KVCO = 4'd4;
  localparam logic [3:0] CLOSE = 4'd5;
  localparam logic [3:0] ACQUIRE = 4'd6;
  localparam logic [3:0] CALIBRATE = 4'd7;
  localparam logic [3:0] FROZEN = 4'd8;
  localparam int KVCO_CYCLES = 48;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr = 4'd4;
  logic [23:0] reg_wdata = '0;
  logic [23:0] reg_rdata;
  logic        dck, sign, dacen;
  logic [4:0]  count;
  logic        pd, hold, fcount_en, lock, tune_release;
  logic [1:0]  sel;
  logic [4:0]  band, p;
  logic [3:0]  icp;
  logic [5:0]  gain_trim, offset_trim;
  logic [6:0]  therm;
  logic [2:0]  bin;

  pll_ctrl dut (.*);

  analog_model model (
    .ref_clk, .pd, .sel, .hold, .fcount_en, .band, .icp, .gain_trim, .offset_trim,
    .therm, .bin, .p, .dck, .sign, .dacen, .count
  );

  always #10 ref_clk = ~ref_clk;

  // band search alone on a counter of set counts at each preset
  logic        unit_rst_n = 1'b0;
  logic        unit_start = 1'b0;
  logic [20:0] unit_word = 21'd0;
  logic [4:0]  unit_gray = 5'd0;
  logic [4:0]  unit_band;
  logic [3:0]  unit_icp;
  logic [1:0]  unit_sel;
  logic        unit_busy, unit_range;
  logic [9:0]  unit_low, unit_high;
  int          unit_counts[3] = '{0, 0, 0};
  int          unit_binary = 0;
  int          unit_accumulator = 0;
  int          unit_counts_made = 0;

  band_search #(.KVCO_CYCLES(KVCO_CYCLES)) unit (
    .clk(ref_clk), .rst_n(unit_rst_n), .start(unit_start), .abort(1'b0),
    .skip_search(1'b1), .skip_kvco(1'b0), .band_preset(5'd10), .word(unit_word),
    .count(unit_gray), .ring_step(), .band(unit_band), .icp(unit_icp), .sel(unit_sel),
    .fcount_en(), .busy(unit_busy), .kvco(), .range_valid(unit_range),
    .count_low(unit_low), .count_high(unit_high)
  );

  always @(unit.phase) if (unit.phase == unit.PRESET_LOW) unit_counts_made++;

  // steps spread evenly, so that any KVCO_CYCLES cycles at one preset hold the set count
  always @(negedge ref_clk) begin
    int rate;
    rate = unit_counts[unit_sel == 2'b00 ? 0 : unit_sel == 2'b01 ? 1 : 2];
    unit_accumulator += rate;
    unit_binary += unit_accumulator / KVCO_CYCLES;
    unit_accumulator = unit_accumulator % KVCO_CYCLES;
    unit_gray = 5'(unit_binary) ^ (5'(unit_binary) >> 1);
  end


  string case_name = "none";
  real model_tuning = 0.155;
  real ring_start_ns = 1200.0;
  int failures = 0;
  int checks = 0;
  int reset_unknowns = 0;
  bit reset_seen = 1'b0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s (t = %0.1f ns)", case_name, what, $realtime);
    end
  endtask

  task automatic pump_unit(input string name, input real n, input int low, input int high,
                           input int code, input logic [1:0] preset, input int band_after);
    case_name = name;
    unit_word = 21'($rtoi(n * 65536.0 + 0.5));
    unit_counts = '{low, (low + high) / 2, high};
    unit_rst_n = 1'b0;
    @(negedge ref_clk);
    unit_rst_n = 1'b1;
    unit_counts_made = 0;
    @(negedge ref_clk);
    unit_start = 1'b1;
    @(negedge ref_clk);
    unit_start = 1'b0;
    @(negedge ref_clk);
    while (unit_busy) @(negedge ref_clk);
    check(unit_low == low && unit_high == high,
          $sformatf("counted %0d and %0d, not %0d and %0d", unit_low, unit_high, low, high));
    check(unit_icp == code, $sformatf("pump code %0d, not %0d", unit_icp, code));
    check(unit_sel == preset, $sformatf("closing preset %b, not %b", unit_sel, preset));
    check(unit_band == band_after, $sformatf("band %0d, not %0d", unit_band, band_after));
    check(unit_counts_made == 1, $sformatf("%0d K_VCO counts, not 1", unit_counts_made));
    $display("pump_unit_%s = %0d", name, unit_icp);
  endtask

  // unknown outputs, from the first reset on
  function automatic int unknown_bits();
    return $countbits({reg_rdata, pd, sel, hold, fcount_en, band, icp, gain_trim,
                       offset_trim, therm, bin, p, lock, tune_release}, 'x, 'z);
  endfunction

  initial begin
    #0.5;
    forever begin
      @(ref_clk or dck);
      #0.01;
      if (reset_seen) reset_unknowns += unknown_bits();
    end
  end

  // monitors, cleared by the cases
  int lock_falls;
  int lock_rises;
  int states_seen;
  int fcount_rises;
  int word_moves;
  int word_step_max;
  real word_space_min;
  real word_last_change;
  logic [20:0] word_seen;
  int word_strays;
  logic [20:0] word_from, word_to;
  bit gain_watch;
  int gain_falls;
  int release_rises;
  int release_falls;
  real release_rise_time;

  task automatic clear_monitors();
    lock_falls = 0;
    lock_rises = 0;
    states_seen = 0;
    fcount_rises = 0;
    word_moves = 0;
    word_step_max = 0;
    word_space_min = 1.0e9;
    word_last_change = -1.0;
    word_seen = dut.dck_word;
    word_strays = 0;
    word_from = dut.dck_word;
    word_to = dut.dck_word;
    gain_falls = 0;
    release_rises = 0;
    release_falls = 0;
    release_rise_time = -1.0;
  endtask

  always @(negedge lock) if (reset_seen) lock_falls++;
  always @(posedge lock) if (reset_seen) lock_rises++;
  always @(dut.state) states_seen |= 1 << dut.state;
  always @(posedge fcount_en) fcount_rises++;

  always @(dut.dck_word) begin
    int step;
    if (rst_n && dut.dck_word !== word_seen) begin
      step = int'(dut.dck_word) - int'(word_seen);
      if (step < 0) step = -step;
      if (step > word_step_max) word_step_max = step;
      if (word_last_change >= 0.0 && $realtime - word_last_change < word_space_min)
        word_space_min = $realtime - word_last_change;
      word_last_change = $realtime;
      word_moves++;
      if (dut.dck_word !== word_from && dut.dck_word !== word_to) word_strays++;
    end
    word_seen = dut.dck_word;
  end

  logic signed [5:0] gain_before;
  always @(posedge dck) begin
    gain_before = dut.calibration.gain;
    #0.01;
    if (gain_watch && $signed(dut.calibration.gain) < gain_before) gain_falls++;
  end

  // lms rule: one update for each comparison with |e| >= 0.25 while running
  int lms_mismatches = 0;
  int lms_early_freezes = 0;
  int lms_edges = 0;
  always @(posedge dck) begin
    logic [8:0] expected;
    logic signed [17:0] e;
    logic done_before;
    if (rst_n && dut.dck_rst_n) begin
      done_before = dut.calibration.done;
      e = dut.calibration.e_held;
      expected = dut.calibration.updates;
      if (dut.calibration.start != dut.calibration.started)
        expected = 0;
      else if (dut.calibration.run && !dut.calibration.counted && (e >= 16384 || e <= -16384)
               && (expected == 0 || e[17] != dut.calibration.last_negative))
        expected = expected == 255 && dut.calibration.travelled ? 9'd129 : expected + 1;
      #0.01;
      lms_edges++;
      if (dut.calibration.updates !== expected) lms_mismatches++;
      if (dut.calibration.done && !done_before && (dut.calibration.updates != 256
          || gain_trim != dut.calibration.gain_final)) lms_early_freezes++;
    end
  end

  // modulator output over long runs
  bit code_watch = 1'b0;
  int code_checked = 0;
  int code_errors = 0;
  int code_min = 63;
  int code_max = 0;
  always @(posedge dck) begin
    int code;
    real wanted;
    if (code_watch) begin
      #0.01;
      code = 8 * $countones(therm) + bin;
      wanted = 32.0 + 32.0 * $itor(dut.modulator.err) / 65536.0;
      code_checked++;
      if (code < code_min) code_min = code;
      if (code > code_max) code_max = code;
      if (((therm + 7'd1) & therm) != 0 || code < 0 || code > 63
          || wanted - code > 2.0 || code - wanted > 2.0)
        code_errors++;
    end
  end

  // analog controls against the sequencer state: fcount only in bias settle, the search
  // and the K_VCO count, the loop closed and the buffer off while locked
  int control_errors = 0;
  always @(posedge ref_clk) begin
    #1;
    if (rst_n && fcount_en && dut.state != SETTLE && dut.state != SEARCH && dut.state != KVCO)
      control_errors++;
    if (rst_n && lock && (hold || !pd || sel != 2'b01)) control_errors++;
  end

  // slow tuning release against the sequencer state: low through hold, search and the
  // K_VCO count, high from the loop's closing on, never with fcount running
  int release_errors = 0;
  real count_end_time = -1.0;
  always @(posedge ref_clk) begin
    #1;
    if (rst_n && dut.ref_rst_n) begin
      if (tune_release !== (dut.state == CLOSE || dut.state == ACQUIRE
                            || dut.state == CALIBRATE || dut.state == FROZEN))
        release_errors++;
      if (tune_release && fcount_en) release_errors++;
    end
  end
  always @(posedge tune_release) if (reset_seen) begin
    release_rises++;
    release_rise_time = $realtime;
  end
  always @(negedge tune_release) if (reset_seen) release_falls++;
  always @(negedge fcount_en) count_end_time = $realtime;

  // start monitors, cleared by power_up
  real ring_start_time;
  real settle_end_time;
  int  settle_cycles;
  int  settle_fcount_off;
  int  low_entries;
  real kvco_start_time;
  real close_time;
  real close_preset_v;
  real p_change_time;
  int  p_unsteady;
  real start_n;
  int  first_count;
  int  first_moduli[32];
  int  first_codes[32];
  int  first_code_count;

  task automatic clear_start_monitors();
    settle_end_time = -1.0;
    settle_cycles = 0;
    settle_fcount_off = 0;
    low_entries = 0;
    kvco_start_time = -1.0;
    close_time = -1.0;
    close_preset_v = 0.0;
    p_unsteady = 0;
    first_count = -1;
    first_code_count = -1;
  endtask

  always @(posedge ref_clk) if (rst_n && dut.state == SETTLE) begin
    settle_cycles++;
    #1 if (dut.state == SETTLE && !fcount_en) settle_fcount_off++;
  end
  always @(dut.state) if (dut.state == HOLD && settle_end_time < 0.0) settle_end_time = $realtime;
  always @(dut.search.phase) if (dut.search.phase == dut.search.PRESET_LOW && rst_n) begin
    low_entries++;
    if (kvco_start_time < 0.0) kvco_start_time = $realtime;
  end

  // hold falls: the preset the loop closes at, and the modulus steady for a reference period
  always @(p) p_change_time = $realtime;
  always @(negedge hold) if (rst_n) begin
    close_time = $realtime;
    close_preset_v = model.vpre();
    if ($realtime - p_change_time < 19.0) p_unsteady++;
    start_n = dut.start_word / 65536.0;
    first_count = 0;
    first_code_count = 0;
  end

  // moduli and dac codes of the first divisions after hold falls
  always @(model.divisions) if (first_count >= 0 && first_count < 32) begin
    first_moduli[first_count] = model.division_modulus;
    first_count++;
  end
  always @(posedge dacen) if (first_code_count >= 0 && first_code_count < 32) begin
    first_codes[first_code_count] = model.code_window;
    first_code_count++;
  end

  // gain trim steps of the lms: at least 16 comparisons apart, and a span of at most one step
  // in any 16 comparisons; the trim at the DAC within one step of the lms's, and equal to it
  // once calibration is done
  int  trim_rate_errors = 0;
  int  trim_span_errors = 0;
  int  trim_ramp_errors = 0;
  int  trim_steps = 0;
  int  trim_since_step = 1000;
  int  trim_history[$];
  always @(negedge rst_n) begin
    trim_history.delete();
    trim_since_step = 1000;
  end
  always @(posedge dck) begin
    int trim_old, trim_new, low, high;
    trim_old = $signed(dut.calibration.gain);
    #0.01;
    trim_new = $signed(dut.calibration.gain);
    if (rst_n && dut.dck_rst_n && ($signed(gain_trim) - trim_new > 1 || trim_new - $signed(gain_trim) > 1
        || (dut.calibration.done && $signed(gain_trim) != trim_new)))
      trim_ramp_errors++;
    if (!(rst_n && dut.dck_rst_n) || dut.calibration.start != dut.calibration.started) begin
      trim_history.delete();
      trim_since_step = 1000;
    end else begin
      trim_since_step++;
      if (trim_new != trim_old) begin
        trim_steps++;
        if (trim_since_step < 16) trim_rate_errors++;
        trim_since_step = 0;
      end
      trim_history.push_back(trim_new);
      if (trim_history.size() > 16) void'(trim_history.pop_front());
      low = 99;
      high = -99;
      foreach (trim_history[i]) begin
        if (trim_history[i] < low) low = trim_history[i];
        if (trim_history[i] > high) high = trim_history[i];
      end
      if (high - low > 1) trim_span_errors++;
    end
  end

  // ring frequency over 16 reference cycles against the word, from the lock flag until
  // the trims are frozen
  real ring_edge_last = 0.0;
  real ring_edge_before = 0.0;
  always @(posedge model.ck) begin
    ring_edge_before = ring_edge_last;
    ring_edge_last = $realtime;
  end
  real ring_phase[$];
  real ppm_worst;
  real ppm_worst_time;
  real ppm_late_worst;
  always @(dut.dck_word) ring_phase.delete();
  real calibration_start = -1.0;
  real calibration_end = -1.0;
  always @(posedge ref_clk) begin
    real phase, ppm, n;
    if (dut.state == CALIBRATE && calibration_end >= calibration_start) begin
      calibration_start = $realtime;
      ppm_worst = 0.0;
      ppm_late_worst = 0.0;
    end
    if (dut.state != CALIBRATE && calibration_start > calibration_end)
      calibration_end = $realtime;
    if (dut.state == CALIBRATE && ring_edge_last > ring_edge_before) begin
      phase = model.ring_edges + ($realtime - ring_edge_last) / (ring_edge_last - ring_edge_before);
      ring_phase.push_back(phase);
      if (ring_phase.size() > 17) void'(ring_phase.pop_front());
      if (ring_phase.size() == 17) begin
        n = dut.dck_word / 65536.0;
        ppm = (ring_phase[16] - ring_phase[0] - 16.0 * n) / (16.0 * n) * 1.0e6;
        if (ppm < 0.0) ppm = -ppm;
        if (ppm > ppm_worst) begin
          ppm_worst = ppm;
          ppm_worst_time = $realtime - calibration_start;
        end
        if ($realtime - calibration_start > 2000.0 && ppm > ppm_late_worst) ppm_late_worst = ppm;
      end
    end else
      ring_phase.delete();
  end

  // register port, driven on the falling edge
  task automatic write_reg(input logic [3:0] address, input logic [23:0] data);
    @(negedge ref_clk);
    reg_write = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_write = 1'b0;
    reg_addr  = 4'd4;
    reg_wdata = '0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [23:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #1 data = reg_rdata;
    reg_addr = 4'd4;
  endtask

  function automatic logic [20:0] word_of(input real n);
    return 21'($rtoi(n * 65536.0 + 0.5));
  endfunction

  task automatic model_defaults();
    model.dac_gain_error = -0.06;
    model.comparator_offset_mv = 1.5;
    model.ceiling_ghz = 0.0;
    model.ring_off = 1'b0;
    model.tuning = model_tuning;
    model.force_sign = 1'b0;
    model.drop_windows = 0;
    model.silent_until = 0.0;
  endtask

  // cold start: reset with the ring running and the filter empty
  task automatic power_up(input string name);
    case_name = name;
    rst_n = 1'b0;
    reset_seen = 1'b1;
    model_defaults();
    model.restart(0.0);
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    model.silent_until = $realtime + ring_start_ns;
    ring_start_time = model.silent_until;
    clear_monitors();
    clear_start_monitors();
    repeat (3) @(posedge ref_clk);
  endtask

  task automatic wait_lock(input real limit_ns, output real took_ns);
    real start;
    start = $realtime;
    took_ns = -1.0;
    while ($realtime - start < limit_ns) begin
      @(posedge ref_clk);
      if (lock) begin
        took_ns = $realtime - start;
        return;
      end
    end
  endtask

  task automatic wait_state(input logic [3:0] state, input real limit_ns, output bit reached);
    real start;
    start = $realtime;
    reached = 1'b0;
    while ($realtime - start < limit_ns) begin
      @(posedge ref_clk);
      if (dut.state == state) begin
        reached = 1'b1;
        return;
      end
    end
  endtask

  // ring periods over a number of reference cycles against the word
  task automatic frequency_error(input int cycles, output real periods);
    longint first;
    real n;
    @(posedge ref_clk);
    first = model.ring_edges;
    n = dut.dck_word / 65536.0;
    repeat (cycles) @(posedge ref_clk);
    periods = $itor(model.ring_edges - first) - n * cycles;
  endtask

  task automatic check_locked_at(input string what);
    real error;
    frequency_error(200, error);
    check(error < 2.5 && error > -2.5, $sformatf("%s: %0.2f periods off over 200 cycles", what, error));
    check(model.v3 > 0.6 && model.v3 < 1.1, $sformatf("%s: vctrl %0.3f V outside 0.60 to 1.10 V", what, model.v3));
  endtask

  // band whose 0.85 V frequency is nearest the word
  function automatic int nearest_band(input real n);
    int best;
    real f, error, best_error;
    best = 0;
    best_error = 1.0e9;
    for (int b = 0; b < 32; b++) begin
      f = model.band_frequency(b, 0.85);
      error = f - n * 0.05;
      if (error < 0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best = b;
      end
    end
    return best;
  endfunction

  // word at which band b's 0.85 V frequency meets the search threshold, the target less
  // (5 * 21 * N4^2 >> 9) of a 40-cycle count, N4 the word in quarters
  function automatic real boundary_word(input int b);
    real n, h;
    n = model.band_frequency(b, 0.85) / 0.05;
    repeat (6) begin
      h = 5.0 * 21.0 * $floor(n * 4.0) * $floor(n * 4.0) / 512.0 / (n * 64.0 * 40.0);
      n = model.band_frequency(b, 0.85) / 0.05 / (1.0 - h);
    end
    return n;
  endfunction

  // pump code that sets I_CP K_VCO / N to 200 uA at 150 MHz/V and N 19.3125, from a
  // count difference over KVCO_CYCLES between 0.60 and 1.10 V; each count is within one
  // of the true one, so the difference is within two
  function automatic int pump_code_for(input real n, input real difference);
    real code;
    code = 64.0 / 103.0 * n * KVCO_CYCLES / difference - 8.0;
    if (code < 0.0) code = 0.0;
    if (code > 15.0) code = 15.0;
    return $rtoi(code + 0.5);
  endfunction

  function automatic bit pump_code_right(input real n);
    real difference;
    difference = (model.band_frequency(band, 1.10) - model.band_frequency(band, 0.60)) * 10.0 * KVCO_CYCLES;
    return icp >= pump_code_for(n, difference + 2.0) && icp <= pump_code_for(n, difference - 2.0);
  endfunction

  // band search step lengths in reference cycles
  real band_times[$];
  real search_end;
  always @(posedge ref_clk)
    if (rst_n && dut.search.phase == dut.search.SEARCH && dut.search.cycle == '0)
      band_times.push_back($realtime);
  always @(sel) if (sel == 2'b00 && dut.state == 4'd3) search_end = $realtime;

  // cases
  task automatic cold_start(input string name, input real n, output real took);
    logic [23:0] status;
    power_up(name);
    if (n != 19.3125) write_reg(4'd0, 24'(word_of(n)));
    band_times.delete();
    wait_lock(15000.0, took);
    check(took > 0.0, "no lock within 15 us of reset");
    check(took > 0.0 && took < 10000.0, $sformatf("lock after %0.2f us, beyond 10 us", took / 1000.0));
    if (took > 0.0) begin
      repeat (100) @(posedge ref_clk);
      check_locked_at("after cold start");
      check(lock_falls == 0, "lock fell after the cold start");
      check(pump_code_right(n), $sformatf("pump code %0d off the measured K_VCO", icp));
      read_reg(4'd4, status);
      check(status[0] == 1'b1, "status lock bit low while locked");
      check(status[12:8] == band, "status band differs from the band output");
      check(status[18] == 1'b0, "ring time-out flagged with the ring running");

      // bias settle counted the ring, then one K_VCO count
      check(settle_fcount_off == 0, $sformatf("fcount off for %0d cycles of bias settle", settle_fcount_off));
      check(settle_end_time > ring_start_time && settle_end_time - ring_start_time < 12.0 * 20.0,
            $sformatf("bias settle ended %0.0f ns after the ring started", settle_end_time - ring_start_time));
      check(low_entries == 1, $sformatf("%0d K_VCO counts, not 1", low_entries));
      check(p_unsteady == 0, "divider modulus moved within a reference period of hold falling");
      check(close_preset_v - model.v3 <= 0.155 && model.v3 - close_preset_v <= 0.155,
            $sformatf("loop closed at %0.2f V, lock vctrl %0.3f V", close_preset_v, model.v3));
    end
  endtask

  // the first divisions after hold falls follow the word from the first one on
  task automatic check_first_divisions(input string name, input real n);
    real lateness, worst_lateness, worst_code;
    int  code_off;
    case_name = name;
    check(first_count == 32 && first_code_count == 32,
          $sformatf("%0d divisions and %0d dac windows recorded", first_count, first_code_count));
    check(start_n - n < 1.0e-4 && n - start_n < 1.0e-4, $sformatf("modulator started at N = %0.4f", start_n));
    check(first_moduli[0] == $rtoi(n), $sformatf("first division %0d at N = %0.4f", first_moduli[0], n));
    lateness = 0.0;
    worst_lateness = 0.0;
    worst_code = 0.0;
    code_off = 0;
    for (int j = 0; j < 32 && j < first_count; j++) begin
      lateness += first_moduli[j] - n;
      if ($abs(lateness) > worst_lateness) worst_lateness = $abs(lateness);
      if ($abs(first_codes[j] - 32.0 - 32.0 * lateness) > worst_code)
        worst_code = $abs(first_codes[j] - 32.0 - 32.0 * lateness);
    end
    check(worst_lateness <= 1.0 + 1.0e-6, $sformatf("divider %0.3f periods off the word in its first divisions", worst_lateness));
    check(worst_code <= 2.0, $sformatf("dac code %0.2f off the lateness in the first divisions", worst_code));
    $display("first_moduli_%s = %0d %0d %0d %0d %0d %0d %0d %0d", name, first_moduli[0], first_moduli[1],
             first_moduli[2], first_moduli[3], first_moduli[4], first_moduli[5], first_moduli[6], first_moduli[7]);
    $display("first_lateness_worst_%s = %0.4f", name, worst_lateness);
    $display("first_code_error_worst_%s = %0.3f", name, worst_code);
  endtask

  // calibration from the lock flag: its time and the worst 16-cycle frequency error
  task automatic watch_calibration(input string name, output real took_us);
    bit  reached;
    case_name = name;
    wait_state(FROZEN, 60000.0, reached);
    @(posedge ref_clk);
    took_us = (calibration_end - calibration_start) / 1000.0;
    check(reached, "calibration not done within 60 us");
    check(ppm_late_worst < 100.0,
          $sformatf("frequency %0.1f ppm off in a 16-cycle window from 2 us after the lock flag", ppm_late_worst));
    $display("calibration_%s_us = %0.2f", name, took_us);
    $display("calibration_ppm_%s = %0.1f", name, ppm_worst);
    $display("calibration_ppm_after_lock_%s_us = %0.2f", name, ppm_worst_time / 1000.0);
    $display("calibration_ppm_from_2us_%s = %0.1f", name, ppm_late_worst);
  endtask

  initial begin
    real took, error, n_boundary;
    real t_lock;
    bit reached;
    logic [23:0] status, value;
    logic [20:0] word_before;
    int steps_expected;
    real n_start, n_move;
    int updates_at_integer;
    real trim_right;
    real trim_direct;
    real t_calibration;

    model_defaults();
    #1;

    // cold starts
    cold_start("cold_start_11", 11.0, took);
    $display("lock_time_11_us = %0.3f", took / 1000.0);
    cold_start("cold_start_22", 22.0, took);
    $display("lock_time_22_us = %0.3f", took / 1000.0);
    cold_start("cold_start_19p3125", 19.3125, took);
    $display("lock_time_19p3125_us = %0.3f", took / 1000.0);
    $display("settle_after_ring_ns = %0.1f", settle_end_time - ring_start_time);
    $display("kvco_to_close_us = %0.3f", (close_time - kvco_start_time) / 1000.0);
    $display("close_preset_v = %0.2f", close_preset_v);
    check_first_divisions("19p3125", 19.3125);
    watch_calibration("19p3125", t_calibration);

    // modulator's first divisions at a half and at a small fraction
    cold_start("cold_start_15p5", 15.5, took);
    $display("lock_time_15p5_us = %0.3f", took / 1000.0);
    check_first_divisions("15p5", 15.5);
    watch_calibration("15p5", t_calibration);
    cold_start("cold_start_11p3", 11.3, took);
    $display("lock_time_11p3_us = %0.3f", took / 1000.0);
    check_first_divisions("11p3", 11.3);
    watch_calibration("11p3", t_calibration);

    // pump code and closing preset from set counts, worked by hand: (8 + code) dc = N64 L / 103
    pump_unit("nominal_kvco", 19.3125, 440, 476, 8, 2'b01, 10);
    pump_unit("low_kvco", 19.3125, 460, 487, 13, 2'b00, 10);
    pump_unit("high_kvco", 19.3125, 425, 473, 4, 2'b10, 10);
    pump_unit("nominal_11p3", 11.3, 262, 283, 8, 2'b01, 10);
    pump_unit("off_range", 19.3125, 470, 506, 8, 2'b01, 11);
    check(!unit_range, "range kept valid with the target off the counted range");

    // silent ring: the time-out flags it, and the sequencer waits in bias settle
    ring_start_ns = 1.0e9;
    power_up("silent_ring");
    repeat (140) @(posedge ref_clk);
    read_reg(4'd4, status);
    check(status[18] == 1'b0, "ring time-out flagged before 3 us");
    repeat (20) @(posedge ref_clk);
    read_reg(4'd4, status);
    check(status[18] == 1'b1, "no ring time-out flagged after 3.2 us");
    check(status[7:4] == SETTLE && fcount_en, "not waiting in bias settle with fcount on");
    repeat (100) @(posedge ref_clk);
    check((states_seen & 'b111100) == 0, "hold or search entered with a silent ring");
    check(fcount_rises == 1 && settle_fcount_off == 0, "fcount not held on through bias settle");
    model.silent_until = $realtime;
    ring_start_time = $realtime;
    ring_start_ns = 1200.0;
    wait_lock(15000.0, took);
    check(took > 0.0, "no lock once the late ring started");
    read_reg(4'd4, status);
    check(status[18] == 1'b1, "ring time-out flag not kept");
    write_reg(4'd4, '0);
    read_reg(4'd4, status);
    check(status[18] == 1'b0, "ring time-out flag not cleared by a status write");
    $display("late_ring_lock_us = %0.3f", took / 1000.0);

    // kept band: band 12 just below its boundary word, band 11 just above it
    n_boundary = boundary_word(12);
    cold_start("band_kept_below", n_boundary * 0.994, took);
    check(band == 5'd12, $sformatf("band %0d kept below the boundary, not 12", band));
    $display("band_kept_below = %0d", band);
    cold_start("band_kept_above", n_boundary * 1.006, took);
    check(band == 5'd11, $sformatf("band %0d kept above the boundary, not 11", band));
    $display("band_kept_above = %0d", band);

    // pump code against the measured K_VCO
    model_tuning = 0.20;
    cold_start("pump_code_high_kvco", 19.3125, took);
    $display("icp_high_kvco = %0d", icp);
    model_tuning = 0.12;
    cold_start("pump_code_low_kvco", 19.3125, took);
    $display("icp_low_kvco = %0d", icp);
    model_tuning = 0.155;

    // band search step lengths of the last cold start
    case_name = "band_search_steps";
    check(band_times.size() == 5, $sformatf("%0d band trials, not 5", band_times.size()));
    if (band_times.size() == 5) begin
      for (int i = 0; i < 4; i++)
        check((band_times[i + 1] - band_times[i]) / 20.0 >= 10.0, $sformatf("step %0d shorter than 10 cycles", i + 1));
      check((search_end - band_times[4]) / 20.0 >= 40.0,
            $sformatf("last step %0.0f cycles, not over 40", (search_end - band_times[4]) / 20.0));
      $display("search_last_step_cycles = %0.0f", (search_end - band_times[4]) / 20.0);
    end

    // a 7.5 MHz step inside the trim window keeps lock without a new search
    case_name = "step_7p5_mhz";
    repeat (200) @(posedge ref_clk);
    states_seen = 0;
    lock_falls = 0;
    write_reg(4'd0, 24'(word_of(19.3125) + TRIM_STEP));
    repeat (250) @(posedge ref_clk);
    check(lock_falls == 0, "lock lost on a 7.5 MHz step");
    check((states_seen & 'b11100) == 0, "a 7.5 MHz step started a new search");
    check(dut.dck_word == word_of(19.3125) + TRIM_STEP, "step not applied");
    check_locked_at("after the 7.5 MHz step");

    // ring stopped inside the DAC window, so the retimer holds dacen high
    case_name = "ring_off";
    @(posedge dacen);
    #0.3 model.ring_off = 1'b1;
    lock_falls = 0;
    t_lock = $realtime;
    while (lock && $realtime - t_lock < 400.0) @(posedge ref_clk);
    check(!lock, "lock still high 20 cycles after the ring stopped");
    $display("ring_off_loss_cycles = %0.0f", ($realtime - t_lock) / 20.0);
    repeat (20) @(posedge ref_clk);
    model.ring_off = 1'b0;
    wait_lock(20000.0, took);
    check(took > 0.0, "no relock within 20 us after the ring restarted");
    if (took > 0.0) begin
      repeat (100) @(posedge ref_clk);
      check_locked_at("after the ring restarted");
    end

    // missing DAC windows: one is tolerated, two lose lock
    case_name = "missing_windows";
    repeat (100) @(posedge ref_clk);
    lock_falls = 0;
    model.drop_windows = 1;
    repeat (100) @(posedge ref_clk);
    check(lock_falls == 0, "one missing window lost lock");
    model.drop_windows = 2;
    repeat (20) @(posedge ref_clk);
    check(lock_falls == 1, "two missing windows in a row kept lock");
    wait_lock(20000.0, took);
    check(took > 0.0, "no relock after two missing windows");

    // slow tuning release: once after the K_VCO count, dropped with lock, again after the new count
    cold_start("release_timing", 19.3125, took);
    case_name = "release_timing";
    check(release_rises == 1, $sformatf("%0d release rises in the cold start, not 1", release_rises));
    check(count_end_time > 0.0 && release_rise_time > count_end_time,
          "released before the K_VCO count ended");
    check(tune_release === 1'b1, "not released in lock");
    repeat (100) @(posedge ref_clk);
    release_rises = 0;
    release_falls = 0;
    states_seen = 0;
    model.drop_windows = 2;
    while (lock) @(posedge ref_clk);
    #1;
    check(tune_release === 1'b0, "release still high once lock was lost");
    check(release_falls == 1, $sformatf("%0d release falls on the loss of lock, not 1", release_falls));
    wait_lock(20000.0, took);
    check(took > 0.0, "no relock after the loss of lock");
    check((states_seen & 'b11000) == 'b11000, "no new search and K_VCO count after the loss of lock");
    check(release_rises == 1, $sformatf("%0d release rises after the new search, not 1", release_rises));
    check(release_rise_time > count_end_time, "released before the new K_VCO count ended");
    $display("release_after_count_ns = %0.1f", release_rise_time - count_end_time);

    // N = 11 then 22 runs the band search again
    cold_start("far_move_11_to_22", 11.0, took);
    case_name = "far_move_11_to_22";
    repeat (100) @(posedge ref_clk);
    states_seen = 0;
    write_reg(4'd0, 24'(word_of(22.0)));
    wait_state(4'd3, 1000.0, reached);
    check(reached, "no new band search after a move from 11 to 22");
    wait_lock(15000.0, took);
    check(took > 0.0, "no lock at 22 after the move");
    if (took > 0.0) begin
      repeat (100) @(posedge ref_clk);
      check_locked_at("at 22 after the move");
    end

    // 25 MHz move inside the band, stepped by the registers
    n_start = model.band_frequency(8, 0.73) / 0.05;
    n_start = $floor(n_start * 16.0) / 16.0;
    n_move  = n_start + 0.5;
    cold_start("move_25_mhz", n_start, took);
    case_name = "move_25_mhz";
    repeat (100) @(posedge ref_clk);
    $display("move_start_vctrl_v = %0.3f", model.v3);
    clear_monitors();
    word_from = dut.dck_word;
    write_reg(4'd0, 24'(word_of(n_move)));
    repeat (600) @(posedge ref_clk);
    check(lock_falls == 0, "lock lost during a 25 MHz move");
    check((states_seen & 'b11100) == 0, "a 25 MHz move inside the band started a new search");
    check(dut.dck_word == word_of(n_move), "move not completed within 12 us");
    check(word_step_max <= TRIM_STEP, $sformatf("a step of %0d, beyond 0.15", word_step_max));
    check(word_moves >= 4, $sformatf("%0d steps for a move of 0.5", word_moves));
    check(word_space_min >= 2000.0, $sformatf("steps %0.0f ns apart", word_space_min));
    check_locked_at("after the 25 MHz move");
    $display("move_steps = %0d", word_moves);
    $display("move_step_space_us = %0.3f", word_space_min / 1000.0);

    // ring stuck 3 MHz below 965.625 MHz, vctrl driven to its limit
    power_up("stuck_ring");
    model.ceiling_ghz = 0.962625;
    repeat (2000) @(posedge ref_clk);
    check(lock_rises == 0, $sformatf("reported locked %0d times with the ring 3 MHz off", lock_rises));
    check(model.v3 > 1.1, $sformatf("vctrl %0.3f V not at its limit", model.v3));
    $display("stuck_vctrl_v = %0.3f", model.v3);

    // the trim that calibration reaches at N = 20.1 on its own
    cold_start("fractional_calibration", 20.1, took);
    watch_calibration("20p1", t_calibration);
    case_name = "fractional_calibration";
    trim_direct = $signed(gain_trim);
    trim_right = -100.0 * model.dac_gain_error / (1.0 + model.dac_gain_error);
    check(trim_direct - trim_right <= 2.0 && trim_right - trim_direct <= 2.0,
          $sformatf("gain trim %0.0f at N = 20.1, over 2 steps from %0.2f", trim_direct, trim_right));
    $display("trim_ideal = %0.2f", trim_right);
    $display("trim_at_20p1 = %0.0f", trim_direct);

    // calibration begun at an integer N, then N = 20.1
    cold_start("integer_calibration", 20.0, took);
    case_name = "integer_calibration";
    lock_falls = 0;
    repeat (500) @(posedge ref_clk);
    updates_at_integer = dut.calibration.updates;
    $display("integer_updates = %0d", updates_at_integer);
    write_reg(4'd0, 24'(word_of(20.1)));
    wait_state(4'd8, 40000.0, reached);
    check(reached, "calibration not done within 40 us after N = 20.1");
    $display("trim_after_integer = %0d", $signed(gain_trim));
    check($itor($signed(gain_trim)) - trim_direct <= 1.0 && trim_direct - $itor($signed(gain_trim)) <= 1.0,
          $sformatf("gain trim %0d, not within one step of %0.0f", $signed(gain_trim), trim_direct));
    check(lock_falls == 0, "lock lost during calibration");

    // one write across an integer boundary
    case_name = "integer_crossing";
    repeat (100) @(posedge ref_clk);
    clear_monitors();
    word_from = dut.dck_word;
    word_to = word_of(19.97);
    write_reg(4'd0, 24'(word_to));
    repeat (300) @(posedge ref_clk);
    check(word_strays == 0, "the modulator saw a word other than the old and the new");
    check(word_moves == 1, $sformatf("%0d word changes for one write", word_moves));
    check(lock_falls == 0, "lock lost across the integer boundary");
    check_locked_at("after crossing the integer boundary");

    // refused writes keep the old value and set the sticky flag
    case_name = "refused_writes";
    read_reg(4'd0, value);
    word_before = value[20:0];
    write_reg(4'd0, 24'(22 * 65536 + 1));
    read_reg(4'd4, status);
    check(status[3] == 1'b1, "word above 22.0 not flagged");
    read_reg(4'd0, value);
    check(value[20:0] == word_before, "word above 22.0 not refused");
    write_reg(4'd4, '0);
    read_reg(4'd4, status);
    check(status[3] == 1'b0, "flag not cleared by a status write");
    write_reg(4'd0, 24'(word_of(10.9)));
    read_reg(4'd0, value);
    check(value[20:0] == word_before, "word below 11.0 not refused");
    write_reg(4'd0, 24'h200000 | 24'(word_before));
    read_reg(4'd0, value);
    check(value[20:0] == word_before, "word with bits above 20 not refused");
    write_reg(4'd2, 24'd32);
    read_reg(4'd2, value);
    check(value == 24'd16, "band override 32 not refused");
    write_reg(4'd3, 24'd16);
    read_reg(4'd3, value);
    check(value == 24'd8, "pump override 16 not refused");
    write_reg(4'd9, 24'd1);
    read_reg(4'd4, status);
    check(status[3] == 1'b1, "write to an unused address not flagged");
    write_reg(4'd2, 24'd5);
    read_reg(4'd2, value);
    check(value == 24'd5, "band override 5 refused");
    read_reg(4'd4, status);
    check(status[3] == 1'b1, "flag not sticky");
    check(dut.dck_word == word_before && lock, "refused writes moved the word or lost lock");
    write_reg(4'd4, '0);

    // calibration that cannot succeed: DAC 30 % strong
    power_up("calibration_rail");
    model.dac_gain_error = 0.30;
    wait_lock(15000.0, took);
    check(took > 0.0, "no lock with the DAC 30 % strong");
    lock_falls = 0;
    wait_state(4'd8, 40000.0, reached);
    check(reached, "calibration not done within 40 us");
    read_reg(4'd4, status);
    check(status[2] == 1'b1, "rail flag not raised");
    check($signed(gain_trim) == -20, $sformatf("gain trim %0d, not at -20", $signed(gain_trim)));
    repeat (100) @(posedge ref_clk);
    check(lock && lock_falls == 0, "lock lost with the trim at its rail");
    check_locked_at("with the trim at its rail");

    // pairing: the decision of comparison n follows the sign of its own e
    power_up("lms_pairing");
    model.force_sign = 1'b1;
    gain_watch = 1'b1;
    wait_lock(15000.0, took);
    wait_state(4'd8, 40000.0, reached);
    gain_watch = 1'b0;
    check(reached, "calibration not done with decisions that follow e");
    check(gain_falls == 0, $sformatf("gain trim fell %0d times", gain_falls));
    check($signed(gain_trim) == 20, $sformatf("gain trim %0d, not 20", $signed(gain_trim)));

    // manual start: overrides skip the search and the K_VCO count
    power_up("manual_start");
    write_reg(4'd2, 24'(nearest_band(19.3125)));
    write_reg(4'd3, 24'd8);
    write_reg(4'd1, 24'h1b);
    wait_lock(15000.0, took);
    check(took > 0.0, "no lock from the overrides");
    check(fcount_rises == 1 && settle_end_time > 0.0, "fcount enabled after bias settle in a manual start");
    check((states_seen & 'b11000) == 0, "search or K_VCO count in a manual start");
    check(band == 5'(nearest_band(19.3125)) && icp == 4'd8, "override codes not driven");
    if (took > 0.0) begin
      repeat (100) @(posedge ref_clk);
      check_locked_at("after a manual start");
    end
    $display("manual_lock_time_us = %0.3f", took / 1000.0);

    // long run of the modulator in lock
    power_up("long_run");
    wait_lock(15000.0, took);
    wait_state(4'd8, 40000.0, reached);
    lock_falls = 0;
    code_watch = 1'b1;
    repeat (16384) @(posedge dck);
    code_watch = 1'b0;
    check(code_errors == 0, $sformatf("%0d modulator codes off or out of range", code_errors));
    check(lock_falls == 0, "lock lost in the long run");
    $display("long_run_divisions = %0d", code_checked);
    $display("code_min = %0d", code_min);
    $display("code_max = %0d", code_max);

    case_name = "controls";
    check(control_errors == 0, $sformatf("%0d cycles with fcount on outside the search or the loop open in lock", control_errors));

    case_name = "release";
    check(release_errors == 0, $sformatf("%0d cycles with the slow path released against the sequencer state", release_errors));

    case_name = "trim_rate";
    check(trim_rate_errors == 0, $sformatf("%0d gain-trim steps within 16 comparisons of the one before", trim_rate_errors));
    check(trim_span_errors == 0, $sformatf("%0d windows of 16 comparisons spanning two trim steps", trim_span_errors));
    check(trim_ramp_errors == 0, $sformatf("%0d comparisons with the DAC's trim off the lms's", trim_ramp_errors));
    check(trim_steps > 100, $sformatf("%0d gain-trim steps in the bench", trim_steps));
    $display("trim_steps = %0d", trim_steps);

    case_name = "lms_rule";
    check(lms_mismatches == 0, $sformatf("%0d lms updates against the |e| >= 0.25 rule", lms_mismatches));
    check(lms_early_freezes == 0, $sformatf("%0d freezes before 256 updates", lms_early_freezes));
    $display("lms_edges = %0d", lms_edges);

    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
    $display("logic bench finished");
    $finish;
  end

endmodule
