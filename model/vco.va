`include "disciplines.vams"
`include "constants.vams"

module vco(vctrl, band4, band3, band2, band1, band0, out, vslow);
  inout vctrl, band4, band3, band2, band1, band0, out, vslow;
  electrical vctrl, band4, band3, band2, band1, band0, out, vslow;
  electrical phase;

  // band table at vref, in Hz, code 0 fastest
  parameter real fband0 = 1e9 from (0:inf);
  parameter real fband1 = 1e9 from (0:inf);
  parameter real fband2 = 1e9 from (0:inf);
  parameter real fband3 = 1e9 from (0:inf);
  parameter real fband4 = 1e9 from (0:inf);
  parameter real fband5 = 1e9 from (0:inf);
  parameter real fband6 = 1e9 from (0:inf);
  parameter real fband7 = 1e9 from (0:inf);
  parameter real fband8 = 1e9 from (0:inf);
  parameter real fband9 = 1e9 from (0:inf);
  parameter real fband10 = 1e9 from (0:inf);
  parameter real fband11 = 1e9 from (0:inf);
  parameter real fband12 = 1e9 from (0:inf);
  parameter real fband13 = 1e9 from (0:inf);
  parameter real fband14 = 1e9 from (0:inf);
  parameter real fband15 = 1e9 from (0:inf);
  parameter real fband16 = 1e9 from (0:inf);
  parameter real fband17 = 1e9 from (0:inf);
  parameter real fband18 = 1e9 from (0:inf);
  parameter real fband19 = 1e9 from (0:inf);
  parameter real fband20 = 1e9 from (0:inf);
  parameter real fband21 = 1e9 from (0:inf);
  parameter real fband22 = 1e9 from (0:inf);
  parameter real fband23 = 1e9 from (0:inf);
  parameter real fband24 = 1e9 from (0:inf);
  parameter real fband25 = 1e9 from (0:inf);
  parameter real fband26 = 1e9 from (0:inf);
  parameter real fband27 = 1e9 from (0:inf);
  parameter real fband28 = 1e9 from (0:inf);
  parameter real fband29 = 1e9 from (0:inf);
  parameter real fband30 = 1e9 from (0:inf);
  parameter real fband31 = 1e9 from (0:inf);

  // relative tuning curve around vref, fitted at the chosen band
  parameter real vref = 0.85;
  parameter real k1 = 0.2 from [0:inf);
  parameter real k2 = 0.0;
  parameter real k3 = 0.0;
  parameter real vlow = 0.3;
  parameter real vhigh = 1.4;

  // second tuning input, relative per volt from its held value, bounded where its transconductor saturates
  parameter real vhold = 0.85;
  parameter real kslow = 0.0;
  parameter real slow_low = -0.1 from (-1:0];
  parameter real slow_high = 0.1 from [0:inf);

  // slow drift of the free-running frequency, relative change per second from tdrift to tdrift_end
  parameter real drift = 0.0;
  parameter real tdrift = 1.0;
  parameter real tdrift_end = 1.0;

  // silent from rest until the start time that the transistor ring's cold start measures
  parameter real tstart = 0.0 from [0:inf);

  parameter real threshold = 0.5;
  parameter real tresolve = 0.5e-12 from (0:inf);

  integer band;
  real fband, x, freq, fraction, remaining, running;

  analog begin
    band = 16*(V(band4) > threshold) + 8*(V(band3) > threshold) + 4*(V(band2) > threshold)
         + 2*(V(band1) > threshold) + (V(band0) > threshold);
    case (band)
      0: fband = fband0;
      1: fband = fband1;
      2: fband = fband2;
      3: fband = fband3;
      4: fband = fband4;
      5: fband = fband5;
      6: fband = fband6;
      7: fband = fband7;
      8: fband = fband8;
      9: fband = fband9;
      10: fband = fband10;
      11: fband = fband11;
      12: fband = fband12;
      13: fband = fband13;
      14: fband = fband14;
      15: fband = fband15;
      16: fband = fband16;
      17: fband = fband17;
      18: fband = fband18;
      19: fband = fband19;
      20: fband = fband20;
      21: fband = fband21;
      22: fband = fband22;
      23: fband = fband23;
      24: fband = fband24;
      25: fband = fband25;
      26: fband = fband26;
      27: fband = fband27;
      28: fband = fband28;
      29: fband = fband29;
      30: fband = fband30;
      31: fband = fband31;
      default: fband = fband0;
    endcase

    // the cubic is held linear outside the fitted window
    x = min(max(V(vctrl), vlow), vhigh) - vref;
    freq = fband*(1 + k1*x + k2*x*x + k3*x*x*x);
    freq = freq + fband*k1*(V(vctrl) - vref - x);
    freq = freq + fband*min(max(kslow*(V(vslow) - vhold), slow_low), slow_high);
    if ($abstime > tdrift)
      freq = freq*(1 + drift*(min($abstime, tdrift_end) - tdrift));
    freq = max(freq, 1e6);

    // phase in cycles on an internal node, held at zero for the operating point and until tstart;
    // the output starts low, its first rising crossing a quarter cycle after tstart
    running = $abstime > tstart ? 1.0 : 0.0;
    I(phase) <+ ddt(V(phase));
    I(phase) <+ -freq*running;
    I(phase) <+ V(phase)*1e-15;
    V(out) <+ 0.5 - 0.5*cos(2*`M_PI*V(phase));

    // steps halve towards each rising crossing, so the bridge sees the edge within tresolve;
    // the logic uses rising edges only
    fraction = V(phase) - 0.25 - floor(V(phase) - 0.25);
    remaining = running > 0.5 ? (1.0 - fraction)/freq : tstart - $abstime;
    $bound_step(max(0.5*remaining, tresolve));
  end
endmodule
