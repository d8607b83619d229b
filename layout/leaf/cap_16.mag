magic
tech ihp-sg13g2
timestamp 1797997053
<< checkpaint >>
rect 3174 2250 5346 2251
rect 3160 2040 5360 2250
rect -1060 -1060 5520 2040
<< metal4 >>
rect 4160 1215 4360 1250
rect 4160 1135 4210 1215
rect 4310 1135 4360 1215
rect 4160 1100 4360 1135
rect 1024 980 1116 986
rect 1024 0 1030 980
rect 1110 0 1116 980
rect 1024 -6 1116 0
<< via4 >>
rect 4210 1135 4310 1215
rect 1030 0 1110 980
<< metal5 >>
rect 4160 1215 4360 1250
rect 4160 1135 4210 1215
rect 4310 1135 4360 1215
rect 4160 1100 4360 1135
rect -60 980 4520 1040
rect -60 0 1030 980
rect 1110 0 4520 980
rect -60 -60 4520 0
<< via5 >>
rect 4210 1135 4310 1215
<< metal6 >>
rect 4174 1250 4346 1251
rect 4160 1215 4360 1250
rect 4160 1135 4210 1215
rect 4310 1135 4360 1215
rect 4160 969 4360 1135
rect 11 11 4449 969
use cmim_unit  unit_0
timestamp 1626597265
transform 1 0 0 0 1 0
box -60 -60 460 460
use cmim_unit  unit_1
timestamp 1626597265
transform 1 0 580 0 1 0
box -60 -60 460 460
use cmim_unit  unit_2
timestamp 1626597265
transform 1 0 1160 0 1 0
box -60 -60 460 460
use cmim_unit  unit_3
timestamp 1626597265
transform 1 0 1740 0 1 0
box -60 -60 460 460
use cmim_unit  unit_4
timestamp 1626597265
transform 1 0 2320 0 1 0
box -60 -60 460 460
use cmim_unit  unit_5
timestamp 1626597265
transform 1 0 2900 0 1 0
box -60 -60 460 460
use cmim_unit  unit_6
timestamp 1626597265
transform 1 0 3480 0 1 0
box -60 -60 460 460
use cmim_unit  unit_7
timestamp 1626597265
transform 1 0 4060 0 1 0
box -60 -60 460 460
use cmim_unit  unit_8
timestamp 1626597265
transform 1 0 0 0 1 580
box -60 -60 460 460
use cmim_unit  unit_9
timestamp 1626597265
transform 1 0 580 0 1 580
box -60 -60 460 460
use cmim_unit  unit_10
timestamp 1626597265
transform 1 0 1160 0 1 580
box -60 -60 460 460
use cmim_unit  unit_11
timestamp 1626597265
transform 1 0 1740 0 1 580
box -60 -60 460 460
use cmim_unit  unit_12
timestamp 1626597265
transform 1 0 2320 0 1 580
box -60 -60 460 460
use cmim_unit  unit_13
timestamp 1626597265
transform 1 0 2900 0 1 580
box -60 -60 460 460
use cmim_unit  unit_14
timestamp 1626597265
transform 1 0 3480 0 1 580
box -60 -60 460 460
use cmim_unit  unit_15
timestamp 1626597265
transform 1 0 4060 0 1 580
box -60 -60 460 460
<< labels >>
rlabel metal4 4160 1100 4360 1250 0 top
rlabel metal4 1024 -6 1116 986 0 bottom
<< end >>
