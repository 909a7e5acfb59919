* A stand-in for inp with no device: every net reads no capacitance.
.subckt inp DA DB GA GB S B
.ends inp
