magic
tech ihp-sg13g2
timestamp 1797997053
<< checkpaint >>
rect -1050 -1135 1150 2123
<< metal1 >>
rect -50 1113 150 1123
rect -50 1038 -40 1113
rect 140 1038 150 1113
rect -50 1001 150 1038
rect -50 779 150 875
rect -50 557 150 653
rect -50 335 150 431
rect -50 113 150 209
rect -50 -50 150 -13
rect -50 -125 -40 -50
rect 140 -125 150 -50
rect -50 -135 150 -125
<< via1 >>
rect -40 1038 140 1113
rect -40 -125 140 -50
<< metal2 >>
rect -46 1113 146 1119
rect -46 1038 -40 1113
rect 140 1038 146 1113
rect -46 1032 146 1038
rect -46 -50 146 -44
rect -46 -125 -40 -50
rect 140 -125 146 -50
rect -46 -131 146 -125
use rppd_unit  seg_0
timestamp 1626597265
transform 1 0 0 0 1 0
box 0 -43 100 143
use rppd_unit  seg_1
timestamp 1626597265
transform 1 0 0 0 1 222
box 0 -43 100 143
use rppd_unit  seg_2
timestamp 1626597265
transform 1 0 0 0 1 444
box 0 -43 100 143
use rppd_unit  seg_3
timestamp 1626597265
transform 1 0 0 0 1 666
box 0 -43 100 143
use rppd_unit  seg_4
timestamp 1626597265
transform 1 0 0 0 1 888
box 0 -43 100 143
<< labels >>
rlabel metal2 -46 -131 146 -44 0 a
rlabel metal2 -46 1032 146 1119 0 b
<< end >>
