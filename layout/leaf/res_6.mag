magic
tech ihp-sg13g2
timestamp 1797998332
<< checkpaint >>
rect -1000 -1043 2100 1143
rect -998 -1095 2098 -1043
<< metal1 >>
rect 2 113 298 143
rect 402 113 698 143
rect 802 113 1098 143
rect 2 -50 98 -13
rect 202 -43 498 -13
rect 602 -43 898 -13
rect 2 -85 15 -50
rect 85 -85 98 -50
rect 2 -95 98 -85
rect 1002 -50 1098 -13
rect 1002 -85 1015 -50
rect 1085 -85 1098 -50
rect 1002 -95 1098 -85
<< via1 >>
rect 15 -85 85 -50
rect 1015 -85 1085 -50
<< metal2 >>
rect 9 -50 91 -44
rect 9 -85 15 -50
rect 85 -85 91 -50
rect 9 -91 91 -85
rect 1009 -50 1091 -44
rect 1009 -85 1015 -50
rect 1085 -85 1091 -50
rect 1009 -91 1091 -85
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
transform 1 0 1000 0 1 0
box 0 -43 100 143
<< labels >>
rlabel metal2 9 -91 91 -44 0 a
rlabel metal2 1009 -91 1091 -44 0 b
<< end >>
