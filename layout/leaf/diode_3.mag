magic
tech ihp-sg13g2
timestamp 1797997053
<< checkpaint >>
rect -1328 1295 1698 1371
rect -1335 -1060 1705 1295
rect -1328 -1326 1698 -1060
rect -863 -1427 1241 -1326
<< metal1 >>
rect -50 280 50 295
rect -50 210 -30 280
rect 30 210 50 280
rect -150 102 -85 125
rect -50 120 50 210
rect -150 -102 -120 102
rect -150 -126 -90 -102
<< via1 >>
rect -30 210 30 280
<< metal2 >>
rect -335 280 705 295
rect -335 210 -30 280
rect 30 210 705 280
rect -335 195 705 210
rect -335 -60 705 60
use npn13g2_3  device
timestamp 1626597265
transform 1 0 0 0 1 0
box -328 -326 698 371
use ptap1_unit  tie
timestamp 1626597265
transform 1 0 150 0 1 -414
box -13 -13 91 91
<< labels >>
rlabel metal2 -335 195 705 295 0 cb
rlabel metal2 -335 -60 705 60 0 e
<< end >>
