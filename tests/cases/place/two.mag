magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 200 60
<< metal2 >>
rect 0 200 1000 260
rect 0 400 1000 460
rect -100 600 1000 660
<< labels >>
rlabel metal2 -100 600 -40 660 0 Q
port 2 nsew signal bidirectional
rlabel metal1 0 0 60 60 0 B
port 3 nsew ground bidirectional
rlabel metal2 0 400 60 460 0 P
port 1 nsew signal bidirectional
rlabel metal2 940 200 1000 260 0 B
port 3 nsew ground bidirectional
<< end >>
