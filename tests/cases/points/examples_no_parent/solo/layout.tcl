# solo: an example without a sic::parent call.
package require sicmatch
sic::pair -dev nfet_g5v0d10v5 -name solo
