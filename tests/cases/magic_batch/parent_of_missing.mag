magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 100 100
use no_such_child c1
timestamp 0
transform 1 0 0 0 1 0
box 0 0 10 10
<< end >>
