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

  // each band's relative gain at vref, per volt
  parameter real kband0 = 0.2 from [0:inf);
  parameter real kband1 = 0.2 from [0:inf);
  parameter real kband2 = 0.2 from [0:inf);
  parameter real kband3 = 0.2 from [0:inf);
  parameter real kband4 = 0.2 from [0:inf);
  parameter real kband5 = 0.2 from [0:inf);
  parameter real kband6 = 0.2 from [0:inf);
  parameter real kband7 = 0.2 from [0:inf);
  parameter real kband8 = 0.2 from [0:inf);
  parameter real kband9 = 0.2 from [0:inf);
  parameter real kband10 = 0.2 from [0:inf);
  parameter real kband11 = 0.2 from [0:inf);
  parameter real kband12 = 0.2 from [0:inf);
  parameter real kband13 = 0.2 from [0:inf);
  parameter real kband14 = 0.2 from [0:inf);
  parameter real kband15 = 0.2 from [0:inf);
  parameter real kband16 = 0.2 from [0:inf);
  parameter real kband17 = 0.2 from [0:inf);
  parameter real kband18 = 0.2 from [0:inf);
  parameter real kband19 = 0.2 from [0:inf);
  parameter real kband20 = 0.2 from [0:inf);
  parameter real kband21 = 0.2 from [0:inf);
  parameter real kband22 = 0.2 from [0:inf);
  parameter real kband23 = 0.2 from [0:inf);
  parameter real kband24 = 0.2 from [0:inf);
  parameter real kband25 = 0.2 from [0:inf);
  parameter real kband26 = 0.2 from [0:inf);
  parameter real kband27 = 0.2 from [0:inf);
  parameter real kband28 = 0.2 from [0:inf);
  parameter real kband29 = 0.2 from [0:inf);
  parameter real kband30 = 0.2 from [0:inf);
  parameter real kband31 = 0.2 from [0:inf);

  // each band's relative curvature at vref, per volt squared
  parameter real cband0 = 0.0;
  parameter real cband1 = 0.0;
  parameter real cband2 = 0.0;
  parameter real cband3 = 0.0;
  parameter real cband4 = 0.0;
  parameter real cband5 = 0.0;
  parameter real cband6 = 0.0;
  parameter real cband7 = 0.0;
  parameter real cband8 = 0.0;
  parameter real cband9 = 0.0;
  parameter real cband10 = 0.0;
  parameter real cband11 = 0.0;
  parameter real cband12 = 0.0;
  parameter real cband13 = 0.0;
  parameter real cband14 = 0.0;
  parameter real cband15 = 0.0;
  parameter real cband16 = 0.0;
  parameter real cband17 = 0.0;
  parameter real cband18 = 0.0;
  parameter real cband19 = 0.0;
  parameter real cband20 = 0.0;
  parameter real cband21 = 0.0;
  parameter real cband22 = 0.0;
  parameter real cband23 = 0.0;
  parameter real cband24 = 0.0;
  parameter real cband25 = 0.0;
  parameter real cband26 = 0.0;
  parameter real cband27 = 0.0;
  parameter real cband28 = 0.0;
  parameter real cband29 = 0.0;
  parameter real cband30 = 0.0;
  parameter real cband31 = 0.0;

  // relative tuning curve around vref: the band's gain and curvature, and one cubic term for all bands
  parameter real vref = 0.85;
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
  real fband, kband, cband, x, freq, fraction, remaining, running;

  analog begin
    band = 16*(V(band4) > threshold) + 8*(V(band3) > threshold) + 4*(V(band2) > threshold)
         + 2*(V(band1) > threshold) + (V(band0) > threshold);
    case (band)
      0: begin fband = fband0; kband = kband0; cband = cband0; end
      1: begin fband = fband1; kband = kband1; cband = cband1; end
      2: begin fband = fband2; kband = kband2; cband = cband2; end
      3: begin fband = fband3; kband = kband3; cband = cband3; end
      4: begin fband = fband4; kband = kband4; cband = cband4; end
      5: begin fband = fband5; kband = kband5; cband = cband5; end
      6: begin fband = fband6; kband = kband6; cband = cband6; end
      7: begin fband = fband7; kband = kband7; cband = cband7; end
      8: begin fband = fband8; kband = kband8; cband = cband8; end
      9: begin fband = fband9; kband = kband9; cband = cband9; end
      10: begin fband = fband10; kband = kband10; cband = cband10; end
      11: begin fband = fband11; kband = kband11; cband = cband11; end
      12: begin fband = fband12; kband = kband12; cband = cband12; end
      13: begin fband = fband13; kband = kband13; cband = cband13; end
      14: begin fband = fband14; kband = kband14; cband = cband14; end
      15: begin fband = fband15; kband = kband15; cband = cband15; end
      16: begin fband = fband16; kband = kband16; cband = cband16; end
      17: begin fband = fband17; kband = kband17; cband = cband17; end
      18: begin fband = fband18; kband = kband18; cband = cband18; end
      19: begin fband = fband19; kband = kband19; cband = cband19; end
      20: begin fband = fband20; kband = kband20; cband = cband20; end
      21: begin fband = fband21; kband = kband21; cband = cband21; end
      22: begin fband = fband22; kband = kband22; cband = cband22; end
      23: begin fband = fband23; kband = kband23; cband = cband23; end
      24: begin fband = fband24; kband = kband24; cband = cband24; end
      25: begin fband = fband25; kband = kband25; cband = cband25; end
      26: begin fband = fband26; kband = kband26; cband = cband26; end
      27: begin fband = fband27; kband = kband27; cband = cband27; end
      28: begin fband = fband28; kband = kband28; cband = cband28; end
      29: begin fband = fband29; kband = kband29; cband = cband29; end
      30: begin fband = fband30; kband = kband30; cband = cband30; end
      31: begin fband = fband31; kband = kband31; cband = cband31; end
      default: begin fband = fband0; kband = kband0; cband = cband0; end
    endcase

    // the cubic is held linear, at the band's gain, outside the fitted window
    x = min(max(V(vctrl), vlow), vhigh) - vref;
    freq = fband*(1 + kband*x + cband*x*x + k3*x*x*x);
    freq = freq + fband*kband*(V(vctrl) - vref - x);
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
