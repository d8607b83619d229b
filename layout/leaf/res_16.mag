magic
tech ihp-sg13g2
timestamp 1797997053
<< checkpaint >>
rect -598 1365 1498 1417
rect -600 1143 2700 1365
rect -1000 -1043 2700 1143
rect -998 -1095 1098 -1043
<< metal1 >>
rect 402 407 498 417
rect 402 372 415 407
rect 485 372 498 407
rect 402 335 498 372
rect 602 335 898 365
rect 1002 335 1298 365
rect 1402 335 1698 365
rect 402 179 698 209
rect 802 179 1098 209
rect 1202 179 1498 209
rect 2 113 298 143
rect 402 113 698 143
rect 802 113 1098 143
rect 1202 113 1498 143
rect 1602 113 1698 209
rect 2 -50 98 -13
rect 202 -43 498 -13
rect 602 -43 898 -13
rect 1002 -43 1298 -13
rect 1402 -43 1698 -13
rect 2 -85 15 -50
rect 85 -85 98 -50
rect 2 -95 98 -85
<< via1 >>
rect 415 372 485 407
rect 15 -85 85 -50
<< metal2 >>
rect 409 407 491 413
rect 409 372 415 407
rect 485 372 491 407
rect 409 366 491 372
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
transform 1 0 600 0 1 0
box 0 -43 100 143
use rppd_unit  seg_4
timestamp 1626597265
transform 1 0 800 0 1 0
box 0 -43 100 143
use rppd_unit  seg_5
timestamp 1626597265
transform 1 0 1000 0 1 0
box 0 -43 100 143
use rppd_unit  seg_6
timestamp 1626597265
transform 1 0 1200 0 1 0
box 0 -43 100 143
use rppd_unit  seg_7
timestamp 1626597265
transform 1 0 1400 0 1 0
box 0 -43 100 143
use rppd_unit  seg_8
timestamp 1626597265
transform 1 0 1600 0 1 0
box 0 -43 100 143
use rppd_unit  seg_9
timestamp 1626597265
transform 1 0 1600 0 1 222
box 0 -43 100 143
use rppd_unit  seg_10
timestamp 1626597265
transform 1 0 1400 0 1 222
box 0 -43 100 143
use rppd_unit  seg_11
timestamp 1626597265
transform 1 0 1200 0 1 222
box 0 -43 100 143
use rppd_unit  seg_12
timestamp 1626597265
transform 1 0 1000 0 1 222
box 0 -43 100 143
use rppd_unit  seg_13
timestamp 1626597265
transform 1 0 800 0 1 222
box 0 -43 100 143
use rppd_unit  seg_14
timestamp 1626597265
transform 1 0 600 0 1 222
box 0 -43 100 143
use rppd_unit  seg_15
timestamp 1626597265
transform 1 0 400 0 1 222
box 0 -43 100 143
<< labels >>
rlabel metal2 9 -91 91 -44 0 a
rlabel metal2 409 366 491 413 0 b
<< end >>
