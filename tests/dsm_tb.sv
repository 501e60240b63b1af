`timescale 1ns / 1fs

`define CHECK(condition, message) \
  begin checks++; if (!(condition)) fail(message); end

module dsm_tb;

  localparam real T = 1.0 / 0.965625;
  localparam real TRACK_BOUND = 1.0;
  localparam real TRACK_BOUND_SATURATED = 2.0;
  localparam real LATENESS_BOUND = 1.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [20:0] word = {5'd19, 16'h5000};
  logic [20:0] start_word;
  logic        cancel = 1'b1;
  logic        preset = 1'b0;
  logic        starting;
  logic [6:0]  therm;
  logic [2:0]  bin;
  logic [4:0]  p;
  logic [5:0]  code;
  logic signed [17:0] err;

  dsm dut (.*);

  assign start_word = word;

  // icarus 13 reports any concatenation as unknown, so $isunknown looks at one vector
  logic [37:0] outputs;
  assign outputs = {therm, bin, p, code, err};

  // bookkeeping
  int    cases_passed = 0;
  int    cases_failed = 0;
  int    checks = 0;
  int    failures = 0;
  string case_name;

  task automatic begin_case(input string name);
    case_name = name;
    checks = 0;
    failures = 0;
  endtask

  task automatic end_case;
    if (failures == 0) begin
      cases_passed++;
      $display("pass  %s (%0d checks)", case_name, checks);
    end else begin
      cases_failed++;
      $display("FAIL  %s (%0d of %0d checks failed)", case_name, failures, checks);
    end
  endtask

  task automatic fail(input string what);
    failures++;
    if (failures <= 8)
      $display("  %s: %s at %0.3f ns", case_name, what, $realtime);
  endtask

  function automatic real n_of(input logic [20:0] w);
    return w[20:16] + w[15:0] / 65536.0;
  endfunction

  // behavioural divider on an ideal vco, and what the dsm presented at each dck
  real         edge_time = 0.0;
  longint      periods = 0;
  real         origin = 0.0;
  real         ideal_sum = 0.0;
  real         mean_sum = 0.0;
  real         lateness = 0.0;
  real         lateness_offset = 0.0;
  real         n_current = 0.0;
  real         n_next = 0.0;
  real         mean_current = 0.0;
  real         mean_next = 0.0;
  int          modulus = 19;
  bit          anchored = 1'b0;
  bit          anchor_next = 1'b0;
  bit          first_clock = 1'b0;
  logic [22:0] dither_lfsr = 23'd1;
  logic [20:0] word_sampled;
  bit          cancel_sampled;
  int          code_sample = 32;
  int          code_last = 32;
  int          err_sample = 0;
  int          p_offset;
  int          residue = 0;
  bit          saturated_last = 1'b0;

  // figures collected over the run
  real track_worst = 0.0;
  real track_worst_saturated = 0.0;
  real err_worst = 0.0;
  real dither_walk_worst = 0.0;
  real lateness_worst = 0.0;
  int  near_plus_one = 0;
  int  near_minus_one = 0;
  int  saturations = 0;
  int  recoveries = 0;
  int  residue_worst = 0;
  int  p_min = 99;
  int  p_max = 0;

  task automatic check_outputs;
    `CHECK(!$isunknown(outputs), $sformatf("output unknown %b", outputs));
    `CHECK(therm == 7'b1111111 >> (3'd7 - code[5:3]) && bin == code[2:0],
           $sformatf("therm %b bin %b for code %0d", therm, bin, code));
  endtask

  // the held divider starts without an edge, so its first two divisions take the preset
  // modulus before the first clock; lateness is judged from the first edge on
  task automatic begin_divisions(input logic [20:0] w);
    int  late, kept;
    bit  up;
    real n_start;
    up = w[15:0] > 16'd32768;
    late = (up ? 65536 : 0) - int'(w[15:0]);
    n_start = w[20:16] + w[15:0] / 65536.0;
    `CHECK(p == w[20:16] + up && err == late,
           $sformatf("preset p %0d err %0d for word %0d + %0d", p, err, w[20:16], w[15:0]));
    `CHECK(cancel ? $abs(code - 32.0 - late / 2048.0) <= 0.5 : code == 32,
           $sformatf("preset code %0d for a lateness of %0.4f", code, late / 65536.0));
    check_outputs();
    origin = $realtime;
    modulus = p;
    periods = modulus;
    edge_time = origin + periods * T;
    #(edge_time - $realtime);
    `CHECK(p == w[20:16] + up && err == late, "preset left before the first clock");
    check_outputs();
    modulus = p;
    residue = cancel ? 65536 + late - code * 2048 : 0;
    ideal_sum = n_start;
    mean_sum = n_start;
    n_current = n_start;
    mean_current = n_start;
    kept = 2 * late < -65535 ? -65535 : 2 * late;
    lateness_offset = (kept - 2 * late) / 65536.0;
    anchored = 1'b1;
    anchor_next = 1'b0;
    saturated_last = 1'b0;
    code_sample = code;
  endtask

  task automatic start(input logic [20:0] w, input bit c);
    word = w;
    cancel = c;
    rst_n = 1'b0;
    #(0.5 * T);
    rst_n = 1'b1;
    dither_lfsr = 23'd1;
    begin_divisions(w);
  endtask

  // preset from a new word while the clock is stopped, as at the fall of hold
  task automatic preset_word(input logic [20:0] w);
    #(3.0 * T);
    word = w;
    preset = 1'b1;
    #(20.0);
    preset = 1'b0;
    #(0.5 * T);
    begin_divisions(w);
  endtask

  // one division: dck at r7 after the last edge, then the next divider edge, where the
  // divider loads p and the dac takes the code
  task automatic step;
    int  u;
    real difference;
    bit  saturated;

    #(edge_time + 7.0 * T - $realtime);
    word_sampled = word;
    cancel_sampled = cancel;
    first_clock = anchor_next;
    anchor_next = 1'b0;
    n_next = word[20:16] + (word[15:0] + dither_lfsr[22]) / 65536.0;
    mean_next = word[20:16] + (word[15:0] + 0.5) / 65536.0;
    dither_lfsr = {dither_lfsr[21:0], dither_lfsr[22] ^ dither_lfsr[17]};
    clk = 1'b1;
    clk <= #(2.0 * T) 1'b0;

    periods += modulus;
    edge_time = origin + periods * T;
    #(edge_time - $realtime);
    check_outputs();
    code_last = code_sample;
    code_sample = code;
    err_sample = err;
    p_offset = int'(p) - int'(word_sampled[20:16]);
    `CHECK(p_offset >= -1 && p_offset <= 2 && p >= 10 && p <= 24,
           $sformatf("p %0d for word %0d + %0d", p, word_sampled[20:16], word_sampled[15:0]));
    if (p < p_min) p_min = p;
    if (p > p_max) p_max = p;

    if (first_clock) begin
      origin = edge_time;
      periods = 0;
      lateness_offset = 0.0;
      ideal_sum = 0.0;
      mean_sum = 0.0;
      anchored = 1'b1;
    end else begin
      ideal_sum += n_current;
      mean_sum += mean_current;
    end
    lateness = (edge_time - origin) / T - ideal_sum + lateness_offset;
    n_current = n_next;
    mean_current = mean_next;
    modulus = p;

    if (!anchored)
      return;

    // error word against the divider lateness
    difference = err_sample / 65536.0 - lateness;
    `CHECK($abs(difference) < 1e-6,
           $sformatf("error word %0d, lateness %0.6f T", err_sample, lateness));
    if ($abs(difference) > err_worst) err_worst = $abs(difference);
    `CHECK($abs(lateness) < LATENESS_BOUND, $sformatf("lateness %0.4f T", lateness));
    if ($abs(lateness) > lateness_worst) lateness_worst = $abs(lateness);
    if (32.0 * $abs((edge_time - origin) / T - mean_sum - lateness) > dither_walk_worst)
      dither_walk_worst = 32.0 * $abs((edge_time - origin) / T - mean_sum - lateness);

    if (!cancel_sampled) begin
      `CHECK(code_sample == 32, $sformatf("code %0d with cancel off", code_sample));
      residue = 0;
      saturated_last = 1'b0;
      return;
    end

    // requantizer residue rebuilt from the outputs, units of 2^-11 code
    u = residue + 65536 + err_sample;
    residue = u - code_sample * 2048;
    saturated = u >= 130048;
    if (saturated) begin
      saturations++;
      `CHECK(code_sample == 63, $sformatf("code %0d where rounding gives 64", code_sample));
      `CHECK(residue >= 1024 && residue < 3072, $sformatf("residue %0d after saturation", residue));
    end else begin
      `CHECK(residue >= -1024 && residue < 1024, $sformatf("residue %0d beyond half a code", residue));
      if (saturated_last)
        recoveries++;
    end

    // dac code against divider lateness
    difference = code_sample - 32.0 - 32.0 * lateness;
    if (saturated || saturated_last) begin
      `CHECK($abs(difference) < TRACK_BOUND_SATURATED,
             $sformatf("code %0d, lateness %0.4f T, difference %0.3f at a rail", code_sample, lateness, difference));
      if ($abs(difference) > track_worst_saturated) track_worst_saturated = $abs(difference);
    end else begin
      `CHECK($abs(difference) < TRACK_BOUND,
             $sformatf("code %0d, lateness %0.4f T, difference %0.3f", code_sample, lateness, difference));
      if ($abs(difference) > track_worst) track_worst = $abs(difference);
    end
    saturated_last = saturated;

    if (err_sample > 62259) begin
      near_plus_one++;
      `CHECK(code_sample >= 62, $sformatf("code %0d at e %0.4f", code_sample, err_sample / 65536.0));
    end
    if (err_sample < -62259) begin
      near_minus_one++;
      `CHECK(code_sample <= 2, $sformatf("code %0d at e %0.4f", code_sample, err_sample / 65536.0));
    end
    if ($abs(residue) > residue_worst) residue_worst = $abs(residue);
  endtask

  task automatic run(input int n);
    repeat (n)
      step();
  endtask

  // cases
  // 2^18 divisions in all, split to keep the run short
  logic [20:0] words_range [3] = '{{5'd11, 16'h0010}, {5'd19, 16'h5000}, {5'd21, 16'hfd71}};
  int          divisions_range [3] = '{1 << 16, 1 << 17, 1 << 16};
  logic [20:0] word_20_00 = {5'd20, 16'h0000};
  logic [20:0] word_19_94 = {5'd19, 16'hf0a4};

  initial begin
    real window_sum;
    int  window_count;

    // reset
    begin_case("reset to known outputs");
    word = {5'd20, 16'h0000};
    cancel = 1'bx;
    rst_n = 1'b0;
    #(1.0);
    `CHECK(!$isunknown(outputs), "output unknown in reset");
    `CHECK(p == 5'd20 && code == 6'd32 && therm == 7'b0001111 && bin == 3'd0 && err == 0,
          "reset values");
    start(word_20_00, 1'b1);
    run(200);
    #(3.0 * T);
    rst_n = 1'b0;
    #(0.1);
    `CHECK(!$isunknown(outputs), "output unknown after a reset while running");
    `CHECK(p == 5'd20 && code == 6'd32 && therm == 7'b0001111 && bin == 3'd0 && err == 0,
          "reset values while running");
    periods += modulus;
    edge_time = origin + periods * T;
    #(edge_time - $realtime);
    modulus = p;
    rst_n = 1'b1;
    anchored = 1'b0;
    anchor_next = 1'b1;
    dither_lfsr = 23'd1;
    residue = 0;
    run(50);
    end_case();

    // first divisions from the preset, at a reset and at the fall of hold
    begin_case("first divisions at N 15.5 from reset");
    start({5'd15, 16'h8000}, 1'b1);
    run(2048);
    end_case();

    begin_case("first divisions at N 11.3 from a preset after N 20.0");
    start(word_20_00, 1'b1);
    run(500);
    preset_word({5'd11, 16'h4ccd});
    run(2048);
    end_case();

    begin_case("first divisions at N 19.3125 from a preset after N 15.5");
    start({5'd15, 16'h8000}, 1'b1);
    run(500);
    preset_word({5'd19, 16'h5000});
    run(2048);
    end_case();

    // code against the lateness of the divider edges
    begin_case("tracking at N 19.3125");
    start({5'd19, 16'h5000}, 1'b1);
    run(8192);
    end_case();

    begin_case("tracking at N 19.5");
    start({5'd19, 16'h8000}, 1'b1);
    run(8192);
    end_case();

    // range and saturation
    foreach (words_range[i]) begin
      begin_case($sformatf("%0d divisions at N %0.5f", divisions_range[i], n_of(words_range[i])));
      p_min = 99;
      p_max = 0;
      start(words_range[i], 1'b1);
      run(divisions_range[i]);
      $display("      p %0d..%0d", p_min, p_max);
      end_case();
    end

    begin_case("e near +1 and -1, saturation and recovery");
    $display("      e > 0.95: %0d, e < -0.95: %0d, saturated at 63: %0d, recovered: %0d, worst residue %0.3f code",
             near_plus_one, near_minus_one, saturations, recoveries, residue_worst / 2048.0);
    `CHECK(near_plus_one > 0, "no cycle with e > 0.95");
    `CHECK(near_minus_one > 0, "no cycle with e < -0.95");
    `CHECK(saturations > 0, "no cycle where rounding gives 64");
    `CHECK(recoveries == saturations, "residue did not recover after every saturation");
    end_case();

    // frequency word across an integer boundary
    begin_case("word 20.0 to 19.94 and back while running");
    lateness_worst = 0.0;
    start(word_20_00, 1'b1);
    run(2048);
    for (int change = 0; change < 2; change++) begin
      logic [20:0] target;
      target = change == 0 ? word_19_94 : word_20_00;
      word = target;
      step();
      window_sum = 0.0;
      window_count = 0;
      for (int k = 0; k < 2048; k++) begin
        if (window_count < 256) begin
          window_sum += modulus;
          window_count++;
        end
        step();
      end
      `CHECK($abs(window_sum / window_count - n_of(target)) <= 2.02 / window_count,
            $sformatf("average modulus %0.5f after the change to %0.5f", window_sum / window_count, n_of(target)));
      $display("      to N %0.5f: average of the next 256 moduli %0.5f", n_of(target), window_sum / window_count);
    end
    $display("      worst lateness %0.4f T", lateness_worst);
    end_case();

    // cancel off
    begin_case("cancel off holds code 32");
    start({5'd19, 16'h5000}, 1'b0);
    run(1024);
    word = {5'd21, 16'hfd71};
    run(1024);
    cancel = 1'b1;
    run(1024);
    end_case();

    $display("      worst |code - 32 - 32 lateness| %0.4f, at a rail %0.4f, worst |e - lateness| %0.2e T",
             track_worst, track_worst_saturated, err_worst);
    $display("      worst dither walk against the mean word %0.3f code", dither_walk_worst);
    $display("%0d passed, %0d failed", cases_passed, cases_failed);
    if (cases_failed != 0)
      $fatal(1, "dsm testbench failed");
    $finish;
  end

endmodule
