* A stand-in for inp with five pins where the bench connects six.
.subckt inp DA DB GA GB S
CGA GA S 80f
CGB GB S 80f
CDA DA S 20f
CDB DB S 20f
.ends inp
