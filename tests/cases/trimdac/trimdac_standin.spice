* trimdac stand-in: the block's top subcircuit as blocks/trimdac/layout.tcl assumes it,
* for LVS of the layout until blocks/trimdac/trimdac.sch is netlisted (written by hand).
* The subcircuits dac_array, dac_sw, dac_invn, dac_invp are the library's views of the
* calls in blocks/trimdac/layout.tcl (build/trimdac/*.spice), appended for LVS.
.subckt trimdac iout_p iout_n b0 b1 b2 b3 b4 b5 ibias vdd vss
Xarray ibias d1 d2 d3 d4 d5 d6 ibias vss vss dac_array
Xsw0 iout_p iout_n b0 bn0 d1 vss dac_sw
Xinvn0 bn0 bn0 b0 vss vss dac_invn
Xinvp0 bn0 bn0 b0 vdd vdd dac_invp
Xsw1 iout_p iout_n b1 bn1 d2 vss dac_sw
Xinvn1 bn1 bn1 b1 vss vss dac_invn
Xinvp1 bn1 bn1 b1 vdd vdd dac_invp
Xsw2 iout_p iout_n b2 bn2 d3 vss dac_sw
Xinvn2 bn2 bn2 b2 vss vss dac_invn
Xinvp2 bn2 bn2 b2 vdd vdd dac_invp
Xsw3 iout_p iout_n b3 bn3 d4 vss dac_sw
Xinvn3 bn3 bn3 b3 vss vss dac_invn
Xinvp3 bn3 bn3 b3 vdd vdd dac_invp
Xsw4 iout_p iout_n b4 bn4 d5 vss dac_sw
Xinvn4 bn4 bn4 b4 vss vss dac_invn
Xinvp4 bn4 bn4 b4 vdd vdd dac_invp
Xsw5 iout_p iout_n b5 bn5 d6 vss dac_sw
Xinvn5 bn5 bn5 b5 vss vss dac_invn
Xinvp5 bn5 bn5 b5 vdd vdd dac_invp
.ends trimdac
