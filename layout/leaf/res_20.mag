magic
tech ihp-sg13g2
timestamp 1797998424
<< checkpaint >>
rect -998 1809 1098 1861
rect -1000 -1043 1900 1809
rect -998 -1095 1098 -1043
<< metal1 >>
rect 2 851 98 861
rect 2 816 15 851
rect 85 816 98 851
rect 2 779 98 816
rect 202 779 498 809
rect 602 779 898 809
rect 2 623 298 653
rect 402 623 698 653
rect 2 557 298 587
rect 402 557 698 587
rect 802 557 898 653
rect 2 335 98 431
rect 202 401 498 431
rect 602 401 898 431
rect 202 335 498 365
rect 602 335 898 365
rect 2 179 298 209
rect 402 179 698 209
rect 2 113 298 143
rect 402 113 698 143
rect 802 113 898 209
rect 2 -50 98 -13
rect 202 -43 498 -13
rect 602 -43 898 -13
rect 2 -85 15 -50
rect 85 -85 98 -50
rect 2 -95 98 -85
<< via1 >>
rect 15 816 85 851
rect 15 -85 85 -50
<< metal2 >>
rect 9 851 91 857
rect 9 816 15 851
rect 85 816 91 851
rect 9 810 91 816
rect 9 -50 91 -44
rect 9 -85 15 -50
rect 85 -85 91 -50
rect 9 -91 91 -85
use rppd_unit  seg_0
timestamp 1626598923
transform 1 0 0 0 1 0
box 0 -43 100 143
use rppd_unit  seg_1
timestamp 1626598923
transform 1 0 200 0 1 0
box 0 -43 100 143
use rppd_unit  seg_2
timestamp 1626598923
transform 1 0 400 0 1 0
box 0 -43 100 143
use rppd_unit  seg_3
timestamp 1626598923
transform 1 0 600 0 1 0
box 0 -43 100 143
use rppd_unit  seg_4
timestamp 1626598923
transform 1 0 800 0 1 0
box 0 -43 100 143
use rppd_unit  seg_5
timestamp 1626598923
transform 1 0 800 0 1 222
box 0 -43 100 143
use rppd_unit  seg_6
timestamp 1626598923
transform 1 0 600 0 1 222
box 0 -43 100 143
use rppd_unit  seg_7
timestamp 1626598923
transform 1 0 400 0 1 222
box 0 -43 100 143
use rppd_unit  seg_8
timestamp 1626598923
transform 1 0 200 0 1 222
box 0 -43 100 143
use rppd_unit  seg_9
timestamp 1626598923
transform 1 0 0 0 1 222
box 0 -43 100 143
use rppd_unit  seg_10
timestamp 1626598923
transform 1 0 0 0 1 444
box 0 -43 100 143
use rppd_unit  seg_11
timestamp 1626598923
transform 1 0 200 0 1 444
box 0 -43 100 143
use rppd_unit  seg_12
timestamp 1626598923
transform 1 0 400 0 1 444
box 0 -43 100 143
use rppd_unit  seg_13
timestamp 1626598923
transform 1 0 600 0 1 444
box 0 -43 100 143
use rppd_unit  seg_14
timestamp 1626598923
transform 1 0 800 0 1 444
box 0 -43 100 143
use rppd_unit  seg_15
timestamp 1626598923
transform 1 0 800 0 1 666
box 0 -43 100 143
use rppd_unit  seg_16
timestamp 1626598923
transform 1 0 600 0 1 666
box 0 -43 100 143
use rppd_unit  seg_17
timestamp 1626598923
transform 1 0 400 0 1 666
box 0 -43 100 143
use rppd_unit  seg_18
timestamp 1626598923
transform 1 0 200 0 1 666
box 0 -43 100 143
use rppd_unit  seg_19
timestamp 1626598923
transform 1 0 0 0 1 666
box 0 -43 100 143
<< labels >>
rlabel metal2 9 -91 91 -44 0 a
rlabel metal2 9 810 91 857 0 b
<< end >>
