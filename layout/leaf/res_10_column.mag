magic
tech ihp-sg13g2
timestamp 1797998332
<< checkpaint >>
rect -1050 -1135 1150 3233
<< metal1 >>
rect -50 2223 150 2233
rect -50 2148 -40 2223
rect 140 2148 150 2223
rect -50 2111 150 2148
rect -50 1889 150 1985
rect -50 1667 150 1763
rect -50 1445 150 1541
rect -50 1223 150 1319
rect -50 1001 150 1097
rect -50 779 150 875
rect -50 557 150 653
rect -50 335 150 431
rect -50 113 150 209
rect -50 -50 150 -13
rect -50 -125 -40 -50
rect 140 -125 150 -50
rect -50 -135 150 -125
<< via1 >>
rect -40 2148 140 2223
rect -40 -125 140 -50
<< metal2 >>
rect -46 2223 146 2229
rect -46 2148 -40 2223
rect 140 2148 146 2223
rect -46 2142 146 2148
rect -46 -50 146 -44
rect -46 -125 -40 -50
rect 140 -125 146 -50
rect -46 -131 146 -125
use rppd_unit  seg_0
timestamp 1626598923
transform 1 0 0 0 1 0
box 0 -43 100 143
use rppd_unit  seg_1
timestamp 1626598923
transform 1 0 0 0 1 222
box 0 -43 100 143
use rppd_unit  seg_2
timestamp 1626598923
transform 1 0 0 0 1 444
box 0 -43 100 143
use rppd_unit  seg_3
timestamp 1626598923
transform 1 0 0 0 1 666
box 0 -43 100 143
use rppd_unit  seg_4
timestamp 1626598923
transform 1 0 0 0 1 888
box 0 -43 100 143
use rppd_unit  seg_5
timestamp 1626598923
transform 1 0 0 0 1 1110
box 0 -43 100 143
use rppd_unit  seg_6
timestamp 1626598923
transform 1 0 0 0 1 1332
box 0 -43 100 143
use rppd_unit  seg_7
timestamp 1626598923
transform 1 0 0 0 1 1554
box 0 -43 100 143
use rppd_unit  seg_8
timestamp 1626598923
transform 1 0 0 0 1 1776
box 0 -43 100 143
use rppd_unit  seg_9
timestamp 1626598923
transform 1 0 0 0 1 1998
box 0 -43 100 143
<< labels >>
rlabel metal2 -46 -131 146 -44 0 a
rlabel metal2 -46 2142 146 2229 0 b
<< end >>
