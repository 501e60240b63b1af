Design failures
===============

Each entry is a failure met while building the design: what failed, its cause, and its fix.

Loop and benches
----------------

Settling run too slow with the clocked blocks on transistors
   The settling run of the loop bench with only the ring and divider behavioural ran at
   about 7 s of CPU for each nanosecond at tt, more than five hours for 3 µs. The clocked
   blocks switch at the VCO rate and force steps of about 13 ps throughout, and every
   standard cell is evaluated at each of them: fcount alone doubled the time, and the
   retimer and the buffer with their loads cost as much again. The settling run now uses a
   behavioural oscillator (ring and buffer) and behavioural dividers (divider, retimer and
   fcount), fitted at the corner to the ring, buffer and retimer on transistors, with bias,
   PFD, pump, DAC, filter and sign detector on transistors. The cycles bench keeps every block
   on transistors.

Modulator held in reset
   In the first behavioural loop the divider stopped after one edge and vctrl ran to the
   rail. The reset of the d_cosim wrapper started low, so no falling edge reached the
   modulator's asynchronous reset and its registers stayed unknown. The wrapper now drives
   the reset high, then low, then high.
