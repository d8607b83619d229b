magic
tech ihp-sg13g2
timestamp 1798000110
<< checkpaint >>
rect 2544 2300 5346 2301
rect 2530 2040 5360 2300
rect -1060 -1060 5520 2040
<< metal4 >>
rect 3530 1265 3780 1300
rect 3530 1135 3580 1265
rect 3730 1135 3780 1265
rect 3530 1100 3780 1135
rect 4110 1265 4360 1300
rect 4110 1135 4160 1265
rect 4310 1135 4360 1265
rect 4110 1100 4360 1135
rect 1024 980 1116 986
rect 1024 0 1030 980
rect 1110 0 1116 980
rect 1024 -6 1116 0
<< via4 >>
rect 3580 1135 3730 1265
rect 4160 1135 4310 1265
rect 1030 0 1110 980
<< metal5 >>
rect 3530 1265 3780 1300
rect 3530 1135 3580 1265
rect 3730 1135 3780 1265
rect 3530 1100 3780 1135
rect 4110 1265 4360 1300
rect 4110 1135 4160 1265
rect 4310 1135 4360 1265
rect 4110 1100 4360 1135
rect -60 980 4520 1040
rect -60 0 1030 980
rect 1110 0 4520 980
rect -60 -60 4520 0
<< via5 >>
rect 3580 1135 3730 1265
rect 4160 1135 4310 1265
<< metal6 >>
rect 3544 1300 3766 1301
rect 4124 1300 4346 1301
rect 3530 1265 3780 1300
rect 3530 1135 3580 1265
rect 3730 1135 3780 1265
rect 3530 969 3780 1135
rect 4110 1265 4360 1300
rect 4110 1135 4160 1265
rect 4310 1135 4360 1265
rect 4110 969 4360 1135
rect 11 11 4449 969
use cmim_unit  unit_0
timestamp 1626598923
transform 1 0 0 0 1 0
box -60 -60 460 460
use cmim_unit  unit_1
timestamp 1626598923
transform 1 0 580 0 1 0
box -60 -60 460 460
use cmim_unit  unit_2
timestamp 1626598923
transform 1 0 1160 0 1 0
box -60 -60 460 460
use cmim_unit  unit_3
timestamp 1626598923
transform 1 0 1740 0 1 0
box -60 -60 460 460
use cmim_unit  unit_4
timestamp 1626598923
transform 1 0 2320 0 1 0
box -60 -60 460 460
use cmim_unit  unit_5
timestamp 1626598923
transform 1 0 2900 0 1 0
box -60 -60 460 460
use cmim_unit  unit_6
timestamp 1626598923
transform 1 0 3480 0 1 0
box -60 -60 460 460
use cmim_unit  unit_7
timestamp 1626598923
transform 1 0 4060 0 1 0
box -60 -60 460 460
use cmim_unit  unit_8
timestamp 1626598923
transform 1 0 0 0 1 580
box -60 -60 460 460
use cmim_unit  unit_9
timestamp 1626598923
transform 1 0 580 0 1 580
box -60 -60 460 460
use cmim_unit  unit_10
timestamp 1626598923
transform 1 0 1160 0 1 580
box -60 -60 460 460
use cmim_unit  unit_11
timestamp 1626598923
transform 1 0 1740 0 1 580
box -60 -60 460 460
use cmim_unit  unit_12
timestamp 1626598923
transform 1 0 2320 0 1 580
box -60 -60 460 460
use cmim_unit  unit_13
timestamp 1626598923
transform 1 0 2900 0 1 580
box -60 -60 460 460
use cmim_unit  unit_14
timestamp 1626598923
transform 1 0 3480 0 1 580
box -60 -60 460 460
use cmim_unit  unit_15
timestamp 1626598923
transform 1 0 4060 0 1 580
box -60 -60 460 460
<< labels >>
rlabel metal4 3530 1100 3780 1300 0 top
rlabel metal4 4110 1100 4360 1300 0 top
rlabel metal4 1024 -6 1116 986 0 bottom
<< end >>
