magic
tech ihp-sg13g2
timestamp 1797997053
<< checkpaint >>
rect -998 1365 1098 1417
rect -1000 -1043 1500 1365
rect -998 -1095 1098 -1043
<< metal1 >>
rect 2 407 98 417
rect 2 372 15 407
rect 85 372 98 407
rect 2 335 98 372
rect 202 335 498 365
rect 2 179 298 209
rect 2 113 298 143
rect 402 113 498 209
rect 2 -50 98 -13
rect 202 -43 498 -13
rect 2 -85 15 -50
rect 85 -85 98 -50
rect 2 -95 98 -85
<< via1 >>
rect 15 372 85 407
rect 15 -85 85 -50
<< metal2 >>
rect 9 407 91 413
rect 9 372 15 407
rect 85 372 91 407
rect 9 366 91 372
rect 9 -50 91 -44
rect 9 -85 15 -50
rect 85 -85 91 -50
rect 9 -91 91 -85
use rppd_unit  seg_0
timestamp 1626597265
transform 1 0 0 0 1 0
box 0 -43 100 143
use rppd_unit  seg_1
timestamp 1626597265
transform 1 0 200 0 1 0
box 0 -43 100 143
use rppd_unit  seg_2
timestamp 1626597265
transform 1 0 400 0 1 0
box 0 -43 100 143
use rppd_unit  seg_3
timestamp 1626597265
transform 1 0 400 0 1 222
box 0 -43 100 143
use rppd_unit  seg_4
timestamp 1626597265
transform 1 0 200 0 1 222
box 0 -43 100 143
use rppd_unit  seg_5
timestamp 1626597265
transform 1 0 0 0 1 222
box 0 -43 100 143
<< labels >>
rlabel metal2 9 -91 91 -44 0 a
rlabel metal2 9 366 91 413 0 b
<< end >>
