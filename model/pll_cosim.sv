`timescale 1ns/1fs
module pll_cosim #(parameter bit EARLY = 1'b0) (
  input  logic [9:0]  ins,
  output logic [21:0] timing_out,
  output logic [28:0] control_out
);
  logic ck, ref_in, dck_in, sign, dacen_in;
  logic [4:0] count_in;
  assign {ck, ref_in, dck_in, sign, dacen_in, count_in} = ins;

  logic rst_n;
  logic config_clk = 1'b0;
  logic config_dck = 1'b0;
  logic dck_open = 1'b1;
  logic ref_clk, dck_ctrl;
  logic reg_write = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [23:0] reg_wdata = 24'd0;
  logic [23:0] reg_rdata;

  logic pd, hold, fcount_en, lock, tune_release, frozen;
  logic [1:0] sel;
  logic [4:0] band, p, count;
  logic [3:0] icp;
  logic [5:0] gain_trim, offset_trim;
  logic [6:0] therm;
  logic [2:0] bin;
  logic divraw, div, dnoff, sa, sb, dck, dacen;
  logic dck_model, dacen_model;
  logic [4:0] count_model;

  logic external = 1'b0;
  logic early = 1'b0;
  integer word, cancel, calibrate, band_preset, icp_preset, trim_preset;
  logic word_given, band_given, icp_given, control_given, trim_given;
  logic closed = 1'b0;
  logic hold_ctrl, pd_ctrl, release_ctrl;
  logic [5:0] gain_trim_ctrl;
  real reset_ns;
  integer log, edges, lfsr_start;

  // one femtosecond, the step of the configuration made at the start of the run
  localparam realtime TICK = 1e-6;

  // the configuration pulses share ref_clk and dck with the bench, which starts after them
  assign ref_clk = ref_in | config_clk;
  assign dck_ctrl = (dck & dck_open) | config_dck;

  pll_ctrl ctrl (
    .ref_clk, .dck(dck_ctrl), .rst_n,
    .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
    .sign, .dacen, .count,
    .pd(pd_ctrl), .sel, .hold(hold_ctrl), .fcount_en, .band, .icp, .gain_trim(gain_trim_ctrl), .offset_trim,
    .therm, .bin, .p, .lock, .tune_release(release_ctrl)
  );

  // divider, retimer and counter on the ring clock; stopped with +external, so that their
  // delayed outputs cannot shorten the simulator's steps
  logic ck_model;
  assign ck_model = external ? 1'b0 : ck;
  divider_model divider (.ck(ck_model), .hold, .p, .out(divraw));
  retimer_model retimer (.ck(ck_model), .hold, .divraw, .div, .dnoff, .dacen(dacen_model), .sa, .sb, .dck(dck_model));
  fcount_model counter (.ck(ck_model), .en(fcount_en), .gray(count_model));

  // bench presets: +closed keeps the loop closed from the start, +trim= holds the DAC gain trim
  assign hold = closed ? 1'b0 : hold_ctrl;
  assign pd = closed ? 1'b1 : pd_ctrl;
  assign tune_release = closed ? 1'b1 : release_ctrl;
  assign gain_trim = trim_given ? 6'(trim_preset) : gain_trim_ctrl;

  assign dck = external ? dck_in : dck_model;
  assign dacen = external ? dacen_in : dacen_model;
  // +closed holds the sequencer in bias settle, as the transistor benches do, so that its own
  // close does not preset the modulator again in the middle of the run
  assign count = external ? count_in : closed ? 5'd0 : count_model;

  // the Icarus shim handles ports of at most 32 bits, so the outputs are two ports in a row
  assign timing_out = {div, dnoff, dacen, sa, sb, dck, divraw, therm, bin, p};
  assign frozen = ctrl.state == ctrl.control.FROZEN;
  assign control_out = {frozen, band, icp, gain_trim, hold, pd, sel, fcount_en, lock, offset_trim, tune_release};

  // an output that the logic makes between the simulator's own events can make ngspice
  // shorten a step behind the logic's time, so register writes and reset follow ck edges;
  // with +early or EARLY (always with +external, where ck stays low) they are all made in
  // the first femtoseconds, before ngspice's first step, and the modulator clock is held off
  // until reset_ns. plusargs are flags or numbers: ngspice reads a word after "=" as a
  // parameter
  task automatic pace;
    if (early) #(TICK);
    else @(posedge ck);
  endtask

  task automatic write_register(input logic [3:0] addr, input logic [23:0] data, input logic enable);
    reg_addr = addr;
    reg_wdata = data;
    reg_write = enable;
    pace();
    config_clk = 1'b1;
    pace();
    config_clk = 1'b0;
    reg_write = 1'b0;
  endtask

  task automatic pulse_dck;
    #(TICK) config_dck = 1'b1;
    #(TICK) config_dck = 1'b0;
  endtask

  // plusargs
  initial begin
    rst_n = 1'b1;
    external = $test$plusargs("external");
    early = EARLY | external | $test$plusargs("early");
    closed = $test$plusargs("closed");
    trim_given = $value$plusargs("trim=%d", trim_preset);
    reset_ns = 1.0;
    void'($value$plusargs("reset_ns=%f", reset_ns));
    cancel = 1;
    calibrate = 1;
    control_given = $value$plusargs("cancel=%d", cancel) | $value$plusargs("calibrate=%d", calibrate);
    word_given = $value$plusargs("word=%d", word);
    band_given = $value$plusargs("band=%d", band_preset);
    icp_given = $value$plusargs("icp=%d", icp_preset);

    log = $fopen("logic.txt", "w");
    if (!external) edges = $fopen("ck_edges.txt", "w");

    if (early) begin
      dck_open = 1'b0;
      #(TICK) rst_n = 1'b0;
      #(TICK) rst_n = 1'b1;
    end else begin
      @(posedge ck) rst_n = 1'b0;
      while ($realtime < reset_ns) @(posedge ck);
      rst_n = 1'b1;
    end

    // two idle reference pulses for the logic's reset synchronizer, then the writes
    if (word_given | band_given | icp_given | control_given) begin
      write_register(4'd0, 24'd0, 1'b0);
      write_register(4'd0, 24'd0, 1'b0);
    end
    if (early) begin
      // word and control go last and one idle pulse follows, so that the word and cancel
      // cross to the modulator in one transfer
      if (band_given) write_register(4'd2, 24'(band_preset), 1'b1);
      if (icp_given) write_register(4'd3, 24'(icp_preset), 1'b1);
      if (word_given) write_register(4'd0, 24'(word), 1'b1);
      if (band_given | icp_given | control_given)
        write_register(4'd1, {19'd0, 1'(icp_given), 1'(band_given), 1'b0, 1'(calibrate), 1'(cancel)}, 1'b1);
      write_register(4'd0, 24'd0, 1'b0);
    end else begin
      if (word_given) write_register(4'd0, 24'(word), 1'b1);
      if (band_given) write_register(4'd2, 24'(band_preset), 1'b1);
      if (icp_given) write_register(4'd3, 24'(icp_preset), 1'b1);
      if (band_given | icp_given | control_given)
        write_register(4'd1, {19'd0, 1'(icp_given), 1'(band_given), 1'b0, 1'(calibrate), 1'(cancel)}, 1'b1);
    end

    // early start of a closed loop: two pulses for the modulator's reset synchronizer, and
    // three more, each a modulator step, only where a word or cancel other than the reset
    // values must cross; a cold start leaves the dck domain to the logic, which releases it
    // and presets the modulator from the word while the divider is held
    if (early && closed) begin
      repeat (2) pulse_dck();
      for (int k = 0; k < 3 && {ctrl.dck_word, ctrl.dck_cancel} != {ctrl.word, ctrl.cancel}; k++) pulse_dck();
      if ({ctrl.dck_word, ctrl.dck_cancel} != {ctrl.word, ctrl.cancel})
        $fatal(1, "word and cancel did not reach the modulator");
    end
    $fwrite(log, "%.6f %0d %0d %0d\n", $realtime, p, 8 * $countones(therm) + bin, ctrl.modulator.err);
    $fflush(log);

    // the modulator clock opens while low, so that opening it makes no edge
    if (early) begin
      if (reset_ns > $realtime) #(reset_ns - $realtime);
      wait (!dck) dck_open = 1'b1;
    end
  end

  // +lfsr= moves the dither LFSR to a state further along its sequence once the modulator is out
  // of reset: from its reset value of 1 its ones stay sparse for about a thousand steps, which
  // shifts the output phase by a few picoseconds and would be read as noise by a record taken
  // soon after reset
  initial if ($value$plusargs("lfsr=%d", lfsr_start)) begin
    wait (ctrl.dck_rst_n === 1'b1);
    @(negedge dck_ctrl);
    ctrl.modulator.lfsr = 23'(lfsr_start);
    $display("dither lfsr = %0d at %.3f ns", ctrl.modulator.lfsr, $realtime);
  end

  // modulator log, just after each modulator clock
  always @(posedge dck_ctrl) #0.01 begin
    $fwrite(log, "%.6f %0d %0d %0d\n", $realtime, p, 8 * $countones(therm) + bin, ctrl.modulator.err);
    $fflush(log);
  end

  always @(posedge ck) if (!external) $fwrite(edges, "%.6f\n", $realtime);
  always @(posedge dck) if (!external) $fflush(edges);
endmodule
