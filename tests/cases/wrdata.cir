wrdata samples for tests/test_measure.py
* generates rc_pair.txt, rc_single.txt and rc_named.txt: cd tests/cases && ngspice -b wrdata.cir
* kit-free RC so that the answers are known: v(in) crosses 0.9 V at 0.225 ns rising, 0.725 ns falling
vin in 0 pulse(0 1.8 0.2n 50p 50p 0.45n 1n)
r1 in out 1k
c1 out 0 100f
.option method=trap
.control
set num_threads=1
tran 20p 1n
wrdata rc_pair.txt v(in) v(out) i(vin)
set wr_singlescale
wrdata rc_single.txt v(in) v(out) i(vin)
set wr_vecnames
wrdata rc_named.txt v(in) v(out) i(vin)
.endc
.end
