magic
tech ihp-sg13g2
timestamp 1797978197
<< checkpaint >>
rect -5628 -2100 5628 2784
<< metal1 >>
rect -80 -630 80 -580
<< metal2 >>
rect -80 280 80 460
rect -80 -75 80 75
rect -1400 -470 -1300 -420
rect 1300 -470 1400 -420
rect -80 -550 80 -500
<< metal3 >>
rect -3680 300 -3520 460
rect 3520 300 3680 460
<< metal5 >>
rect -60 -200 60 200
use core_half  n_side
timestamp 1797987167
transform -1 0 0 0 1 0
box -4628 -1100 -7 1784
use core_half  p_side
timestamp 1797987167
transform 1 0 0 0 1 0
box -4628 -1100 -7 1784
<< labels >>
rlabel metal2 -80 280 80 460 0 vcc
port 1 nsew
rlabel metal1 -80 -630 80 -580 0 vss
port 2 nsew
rlabel metal2 -80 -550 80 -500 0 vcas
port 3 nsew
rlabel metal2 -80 -75 80 75 0 tail
port 4 nsew
rlabel metal2 -1400 -470 -1300 -420 0 inp
port 5 nsew
rlabel metal2 1300 -470 1400 -420 0 inn
port 6 nsew
rlabel metal3 -3680 300 -3520 460 0 ep
port 7 nsew
rlabel metal3 3520 300 3680 460 0 en
port 8 nsew
<< end >>
