* pa: written by sicmatch 0.1 from the call
* sic::pair -dev nfet_g5v0d10v5 -w 1 -l 0.5 -nf 2 -pattern ABAB -dummies 1 -name pa
.subckt pa DA DB GA GB S B
.ends pa
