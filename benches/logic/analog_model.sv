`timescale 1ns / 1fs

// units: ns, GHz, V, uA, pF, kohm
module analog_model (
  input  logic       ref_clk,
  input  logic       pd,
  input  logic [1:0] sel,
  input  logic       hold,
  input  logic       fcount_en,
  input  logic [4:0] band,
  input  logic [3:0] icp,
  input  logic [5:0] gain_trim,
  input  logic [5:0] offset_trim,
  input  logic [6:0] therm,
  input  logic [2:0] bin,
  input  logic [4:0] p,
  output logic       dck,
  output logic       sign,
  output logic       dacen,
  output logic [4:0] count
);

  // ring bands: 1.20 GHz at band 0 down to 0.50 GHz at band 31 at 0.85 V,
  // each band tuning 15.5 %/V (150 MHz/V near 965 MHz)
  real band_top      = 1.20;
  real band_bottom   = 0.50;
  real tuning        = 0.155;

  // loop filter and pump
  real c1 = 1.4, c2 = 67.0, c3 = 1.0;
  real r1 = 8.3, r3 = 10.0;
  real buffer_tau = 11.4;
  real pfd_reset = 0.2;

  // imperfections set by the cases
  real dac_gain_error  = 0.0;
  real comparator_offset_mv = 0.0;
  real offset_step_mv  = 0.25;
  real ceiling_ghz     = 0.0;
  bit  ring_off        = 1'b0;
  real silent_until    = 0.0;
  bit  force_sign      = 1'b0;
  int  drop_windows    = 0;

  // state
  real v1, v2, v3;
  int  division_modulus;
  int  division_code;
  int  divisions = 0;
  real t_last;
  real i_in;
  real v_sa;
  bit  ck;
  bit  up, dn;
  bit  dnoff;
  bit  div;
  bit  divraw;
  bit  sa, sb;
  bit  window;
  bit  half;
  int  divider_count;
  int  modulus;
  logic [7:0] tap;
  logic [4:0] counter;
  logic [1:0] enable_sync;
  int  code_window;
  longint ring_edges;

  real centre [32];

  initial
    for (int b = 0; b < 32; b++)
      centre[b] = band_top * $pow(band_bottom / band_top, b / 31.0);

  function automatic real band_frequency(input int b, input real v);
    return centre[b] * (1.0 + tuning * (v - 0.85));
  endfunction

  // taps 12, 17 and 22 of 36 on a 1.8 V supply
  function automatic real vpre();
    case (sel)
      2'b00:   return 0.60;
      2'b01:   return 0.85;
      default: return 1.10;
    endcase
  endfunction

  function automatic real pump_current();
    return 100.0 + 12.5 * icp;
  endfunction

  function automatic int dac_code();
    return 8 * $countones(therm) + bin;
  endfunction

  function automatic real ring_frequency();
    real f;
    f = band_frequency(band, v3);
    if (ceiling_ghz > 0.0 && f > ceiling_ghz) f = ceiling_ghz;
    if (f < 0.05) f = 0.05;
    return f;
  endfunction

  // filter, integrated from the last event with the current held since then
  task automatic advance();
    real span, h, i12, i13;
    int steps;
    span = $realtime - t_last;
    t_last = $realtime;
    if (span <= 0.0) return;
    steps = $rtoi(span / 0.6) + 1;
    h = span / steps;
    repeat (steps) begin
      if (hold && !pd) begin
        v2 = v2 + (vpre() - v2) * h / buffer_tau;
        v1 = v2;
        v3 = v3 + (v1 - v3) * h / (r3 * c3);
      end else begin
        i12 = (v1 - v2) / r1 * 1000.0;
        i13 = (v1 - v3) / r3 * 1000.0;
        v1 = v1 + (i_in - i12 - i13) * h / c1 / 1000.0;
        v2 = v2 + i12 * h / c2 / 1000.0;
        v3 = v3 + i13 * h / c3 / 1000.0;
      end
      if (v1 < 0.0) v1 = 0.0;
      if (v1 > 1.8) v1 = 1.8;
      if (v3 < 0.0) v3 = 0.0;
      if (v3 > 1.8) v3 = 1.8;
    end
  endtask

  task automatic currents();
    real icp_now, dac;
    icp_now = pump_current();
    dac = dacen && !hold ? code_window * icp_now / 128.0 * (1.0 + dac_gain_error)
                  * (1.0 + $signed(gain_trim) * 0.01) : 0.0;
    i_in = (up ? icp_now : 0.0) - (dn || (dnoff && !hold) ? icp_now : 0.0) - dac;
  endtask

  task automatic restart(input real v_start);
    v1 = v_start;
    v2 = v_start;
    v3 = v_start;
    t_last = $realtime;
    i_in = 0.0;
  endtask

  initial begin
    restart(0.0);
    ck = 0; up = 0; dn = 0; dnoff = 0; div = 0; divraw = 0; sa = 0; sb = 0;
    dacen = 0; dck = 0; sign = 0; half = 0; counter = '0; enable_sync = '0; count = '0;
    divider_count = 0; modulus = 19; tap = '0; code_window = 32; ring_edges = 0;
  end

  // ring and buffer, silent until its start
  initial forever begin
    if (ring_off) begin
      @(ring_off == 1'b0);
      advance();
    end
    // a silent ring starts low at its start time, whatever its phase before, so that
    // no case depends on how long the cases before it ran
    if ($realtime < silent_until) begin
      while ($realtime < silent_until) #(silent_until - $realtime < 1.0 ? silent_until - $realtime : 1.0);
      ck = 1'b0;
      advance();
    end
    advance();
    currents();
    #(0.5 / ring_frequency());
    ck = ~ck;
  end

  // fcount: divide by 2 and a gray counter on a clock gated by en; en reaches the counter
  // through two flops on the divided clock, which hold their state while the clock is gated,
  // as in the transistor counter
  always @(posedge ck) begin
    ring_edges++;
    if (fcount_en) begin
      half = ~half;
      if (half) begin
        if (enable_sync[1]) begin
          counter = counter + 5'd1;
          count <= #0.05 counter ^ (counter >> 1);
        end
        enable_sync = {enable_sync[0], fcount_en};
      end
    end
  end

  // divider, modulus taken at the division boundary; held at the start of a division
  // while hold is high, so the first division begins at the reference edge where it falls
  always @(posedge ck) begin
    if (hold) begin
      divider_count = 0;
      modulus = p;
      divraw <= #0.1 1'b0;
    end else begin
      divider_count++;
      if (divider_count >= modulus) begin
        divider_count = 0;
        division_modulus = modulus;
        divisions++;
        modulus = p;
        divraw <= #0.1 1'b1;
      end else if (divider_count == 1)
        divraw <= #0.1 1'b0;
    end
  end

  // retimer taps r0 to r7, one period apart
  always @(posedge ck) tap <= {tap[6:0], divraw};

  always @(posedge tap[0]) sa <= #0.05 1'b1;
  always @(negedge tap[0]) sa <= #0.05 1'b0;
  always @(posedge tap[1]) begin
    if (drop_windows > 0)
      drop_windows--;
    else
      window <= #0.05 1'b1;
  end
  always @(posedge tap[5]) window <= #0.05 1'b0;
  always @(posedge tap[4]) dnoff <= #0.05 1'b1;
  always @(posedge tap[5]) dnoff <= #0.05 1'b0;
  always @(posedge tap[5]) div <= #0.05 1'b1;
  always @(negedge tap[6]) div <= #0.05 1'b0;
  always @(posedge tap[7]) {sb, dck} <= #0.05 2'b11;
  always @(negedge tap[7]) {sb, dck} <= #0.05 2'b00;

  // dac window, the code as the window opens
  always @(window or hold) begin
    advance();
    if (window && !dacen) begin
      code_window = dac_code();
      division_code = code_window;
    end
    dacen = window && !hold;
    currents();
  end

  // pfd with its reset delay, its flip-flops held reset by hold
  always @(posedge ref_clk) if (!hold) begin advance(); up = 1; currents(); end
  always @(posedge div) if (!hold) begin advance(); dn = 1; currents(); end
  always @(posedge hold) begin advance(); up = 0; dn = 0; currents(); end
  always @(posedge up or posedge dn) begin
    if (up && dn) begin
      #(pfd_reset);
      advance();
      up = 0;
      dn = 0;
      currents();
    end
  end

  always @(dnoff or hold or pd or icp or gain_trim) begin
    advance();
    currents();
  end

  // sign detector: samples at sa and sb, decision ready before the next dck
  always @(posedge sa) begin
    advance();
    v_sa = v1;
  end

  always @(posedge sb) begin
    real dv_mv;
    advance();
    dv_mv = (v1 - v_sa) * 1000.0 + comparator_offset_mv + $signed(offset_trim) * offset_step_mv;
    if (force_sign)
      sign <= #0.3 code_window >= 32;
    else
      sign <= #0.3 dv_mv > 0.0;
  end

endmodule
