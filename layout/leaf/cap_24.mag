magic
tech ihp-sg13g2
timestamp 1797997053
<< checkpaint >>
rect -1060 -1060 4360 3200
rect 2000 -1270 4200 -1060
rect 2014 -1271 4186 -1270
<< metal4 >>
rect 444 2140 536 2146
rect 444 0 450 2140
rect 530 0 536 2140
rect 444 -6 536 0
rect 3000 -155 3200 -120
rect 3000 -235 3050 -155
rect 3150 -235 3200 -155
rect 3000 -270 3200 -235
<< via4 >>
rect 450 0 530 2140
rect 3050 -235 3150 -155
<< metal5 >>
rect -60 2140 3360 2200
rect -60 0 450 2140
rect 530 0 3360 2140
rect -60 -60 3360 0
rect 3000 -155 3200 -120
rect 3000 -235 3050 -155
rect 3150 -235 3200 -155
rect 3000 -270 3200 -235
<< via5 >>
rect 3050 -235 3150 -155
<< metal6 >>
rect 11 11 3289 2129
rect 3000 -155 3200 11
rect 3000 -235 3050 -155
rect 3150 -235 3200 -155
rect 3000 -270 3200 -235
rect 3014 -271 3186 -270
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
transform 1 0 0 0 1 580
box -60 -60 460 460
use cmim_unit  unit_7
timestamp 1626597265
transform 1 0 580 0 1 580
box -60 -60 460 460
use cmim_unit  unit_8
timestamp 1626597265
transform 1 0 1160 0 1 580
box -60 -60 460 460
use cmim_unit  unit_9
timestamp 1626597265
transform 1 0 1740 0 1 580
box -60 -60 460 460
use cmim_unit  unit_10
timestamp 1626597265
transform 1 0 2320 0 1 580
box -60 -60 460 460
use cmim_unit  unit_11
timestamp 1626597265
transform 1 0 2900 0 1 580
box -60 -60 460 460
use cmim_unit  unit_12
timestamp 1626597265
transform 1 0 0 0 1 1160
box -60 -60 460 460
use cmim_unit  unit_13
timestamp 1626597265
transform 1 0 580 0 1 1160
box -60 -60 460 460
use cmim_unit  unit_14
timestamp 1626597265
transform 1 0 1160 0 1 1160
box -60 -60 460 460
use cmim_unit  unit_15
timestamp 1626597265
transform 1 0 1740 0 1 1160
box -60 -60 460 460
use cmim_unit  unit_16
timestamp 1626597265
transform 1 0 2320 0 1 1160
box -60 -60 460 460
use cmim_unit  unit_17
timestamp 1626597265
transform 1 0 2900 0 1 1160
box -60 -60 460 460
use cmim_unit  unit_18
timestamp 1626597265
transform 1 0 0 0 1 1740
box -60 -60 460 460
use cmim_unit  unit_19
timestamp 1626597265
transform 1 0 580 0 1 1740
box -60 -60 460 460
use cmim_unit  unit_20
timestamp 1626597265
transform 1 0 1160 0 1 1740
box -60 -60 460 460
use cmim_unit  unit_21
timestamp 1626597265
transform 1 0 1740 0 1 1740
box -60 -60 460 460
use cmim_unit  unit_22
timestamp 1626597265
transform 1 0 2320 0 1 1740
box -60 -60 460 460
use cmim_unit  unit_23
timestamp 1626597265
transform 1 0 2900 0 1 1740
box -60 -60 460 460
<< labels >>
rlabel metal4 3000 -270 3200 -120 0 top
rlabel metal4 444 -6 536 2146 0 bottom
<< end >>
