* Ideal stand-in of irs_amp for the bench tests (tests/py/test_irs_benches.py): behavioural
* sources, capacitors and one resistor, no kit model. The test sets every parameter with
* .param lines:
*   g0, gs, g3              gain g0 (1 + gs (vcm - 1.8)) (1 + g3 d^2), d = Y1 - Y2 in V
*   vos                     input offset in V: Vod = gain (d + vos) + cm(vcm) at DC
*   acm0, acmk, acmv, acmw  common-mode gain dVod/dvcm = acm0 + acmk / (1 + ((vcm - acmv) / acmw)^2)
*   f0, fs, q0, qs          Vod through a second-order low pass of f0 (1 + fs (vcm - 1.8)) Hz
*                           and Q q0 (1 + qs (vcm - 1.8)); outp, outn = 1.65 V -+ Vod / 2
*   fx, qx                  X1 (iout_p), X2 (iout_n) follow Y1, Y2 through a second-order low pass
*   i0, ivs, idk            supply current i0 + ivs (vcm - 1.8) + idk |d| in A
*   kn                      outp carries kn times the open-circuit noise of the 1 MOhm RN
.subckt irs_amp y1 y2 outp outn iout_p iout_n vdd vss
BCM vcm vss V = (v(y1) + v(y2)) / 2
BD dd vss V = v(y1) - v(y2)
BIN vin vss V = g0 * (1 + gs * (v(vcm) - 1.8)) * (1 + g3 * v(dd) * v(dd)) * (v(dd) + vos)
+ + acm0 * (v(vcm) - 1.8) + acmk * acmw * atan((v(vcm) - acmv) / acmw)
BA vss na I = 1e-12 * 2 * pi * f0 * (1 + fs * (v(vcm) - 1.8))
+ * (v(vin) - v(nb) - v(na) / (q0 * (1 + qs * (v(vcm) - 1.8))))
CA na vss 1p
BB vss nb I = 1e-12 * 2 * pi * f0 * (1 + fs * (v(vcm) - 1.8)) * v(na)
CB nb vss 1p
RN nn vss 1meg
BOP outp vss V = 1.65 + v(nb) / 2 + kn * v(nn)
BON outn vss V = 1.65 - v(nb) / 2
BXA1 vss xa1 I = 1e-12 * 2 * pi * fx * (v(y1) - v(iout_p) - v(xa1) / qx)
CXA1 xa1 vss 1p
BXB1 vss iout_p I = 1e-12 * 2 * pi * fx * v(xa1)
CXB1 iout_p vss 1p
BXA2 vss xa2 I = 1e-12 * 2 * pi * fx * (v(y2) - v(iout_n) - v(xa2) / qx)
CXA2 xa2 vss 1p
BXB2 vss iout_n I = 1e-12 * 2 * pi * fx * v(xa2)
CXB2 iout_n vss 1p
BDD vdd vss I = i0 + ivs * (v(vcm) - 1.8) + idk * abs(v(dd))
.ends
