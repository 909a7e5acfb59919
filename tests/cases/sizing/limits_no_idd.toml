# A limits file of the irs_amp form without the idd row (test input of sizing/size_irs.py).
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "gain_lo"
figure = "gain.gain_min"
min = 19.6

[[spec]]
name = "gain_hi"
figure = "gain.gain_max"
max = 20.4

[[spec]]
name = "bw"
figure = "ac.bw_mhz"
min = 5.0
