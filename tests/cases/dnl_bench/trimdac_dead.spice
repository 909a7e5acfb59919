* Stand-in of trimdac that does not respond (tests/py/test_trimdac_bench.py): every pin is
* tied to vss through 1 GOhm, so no code moves a current.
.subckt trimdac iout_p iout_n b0 b1 b2 b3 b4 b5 ibias vdd vss
R1 iout_p vss 1g
R2 iout_n vss 1g
R3 ibias vss 1g
.ends
