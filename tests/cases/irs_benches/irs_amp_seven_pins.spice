* A stand-in of irs_amp with seven pins (vss left out): the benches' eight-pin instance must fail.
.subckt irs_amp y1 y2 outp outn iout_p iout_n vdd
RO1 outp 0 1k
RO2 outn 0 1k
.ends
