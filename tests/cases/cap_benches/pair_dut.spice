* An ideal stand-in for inp in the bench tb_pair_cap: a capacitor from each matched net
* to the source or the body (.param cga cgb cda cdb, set by the test) and 1 fF from GA
* to DA, which counts in both C(GA) and C(DA).
.subckt inp DA DB GA GB S B
CGA GA S {cga}
CGB GB S {cgb}
CDA DA B {cda}
CDB DB B {cdb}
CX GA DA 1f
.ends inp
