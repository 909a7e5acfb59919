# Sizes of trimdac, one entry per quantity; hand-written. The derivation of each number and
# its source (the sizing page's trim step; the unit's gm/Id from bench dnl_unit): the doc
# folder's page "trimdac: the 6-bit trim DAC", section Sizing.
namespace eval trimdac {}
set trimdac::size(unit_w) 5                          ;# um, finger width of one unit (nfet_g5v0d10v5)
set trimdac::size(unit_l) 7                          ;# um, length of one unit
set trimdac::size(unit_nf) 2                         ;# fingers of one unit: 70 um2 of gate (design review DR-9)
set trimdac::size(unit_ratio) {1 1 2 4 8 16 32}      ;# units, mirror branches: D0 reference (ibias), D1 to D6 bits b0 to b5
set trimdac::size(unit_rows) 8                       ;# rows of the unit array (sic::mirror -rows): 8 x 8 units
set trimdac::size(iu) 18.9n                          ;# A, unit current Iu = step / R1 = 190 uV / 10.06 kOhm (tt); the bench's ibias (D0 is one unit)
set trimdac::size(sw_w) 2                            ;# um, width of each PMOS steering switch
set trimdac::size(sw_l) 0.5                          ;# um, length of each steering switch
set trimdac::size(invn_w) 1                          ;# um, width of each inverter's NMOS
set trimdac::size(invn_l) 0.5                        ;# um, length of each inverter's NMOS
set trimdac::size(invp_w) 2                          ;# um, width of each inverter's PMOS
set trimdac::size(invp_l) 0.5                        ;# um, length of each inverter's PMOS
