* Ideal stand-in of trimdac for the bench tests (tests/py/test_trimdac_bench.py): behavioural
* sources and one resistor, no kit model. The unit current is the bench's ibias: ibias flows
* into RB (1 MOhm), and iu = V(ibias) / 1 MOhm. Bit k sinks w<k> x 2^k x iu from iout_p when
* b<k> is above vdd / 2, else from iout_n. The test sets w0 to w5 with .param lines.
.subckt trimdac iout_p iout_n b0 b1 b2 b3 b4 b5 ibias vdd vss
RB ibias vss 1meg
BP iout_p vss I = v(ibias, vss) / 1meg * (w0 * u(v(b0) - v(vdd) / 2) + 2 * w1 * u(v(b1) - v(vdd) / 2)
+ + 4 * w2 * u(v(b2) - v(vdd) / 2) + 8 * w3 * u(v(b3) - v(vdd) / 2)
+ + 16 * w4 * u(v(b4) - v(vdd) / 2) + 32 * w5 * u(v(b5) - v(vdd) / 2))
BN iout_n vss I = v(ibias, vss) / 1meg * (w0 * u(v(vdd) / 2 - v(b0)) + 2 * w1 * u(v(vdd) / 2 - v(b1))
+ + 4 * w2 * u(v(vdd) / 2 - v(b2)) + 8 * w3 * u(v(vdd) / 2 - v(b3))
+ + 16 * w4 * u(v(vdd) / 2 - v(b4)) + 32 * w5 * u(v(vdd) / 2 - v(b5)))
.ends
