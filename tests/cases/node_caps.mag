magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -10000 -10000 10000 10000
<< metal1 >>
rect 0 0 200 100
use node_caps_child node_caps_child_0
timestamp 0
transform 1 0 1000 0 1 0
box 0 0 400 400
<< labels >>
rlabel metal1 5000 5000 5000 5000 0 far
<< end >>
