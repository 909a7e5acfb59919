* A stand-in of irs_amp with its pins and nothing inside: every bench must end with no figure.
.subckt irs_amp y1 y2 outp outn iout_p iout_n vdd vss
.ends
