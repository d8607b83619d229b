magic
tech ihp-sg13g2
timestamp 1797997053
<< checkpaint >>
rect 2014 3410 4186 3411
rect 2000 3200 4200 3410
rect -1060 -1060 4360 3200
<< metal4 >>
rect 3000 2375 3200 2410
rect 3000 2295 3050 2375
rect 3150 2295 3200 2375
rect 3000 2260 3200 2295
rect 2764 2140 2856 2146
rect 2764 0 2770 2140
rect 2850 0 2856 2140
rect 2764 -6 2856 0
<< via4 >>
rect 3050 2295 3150 2375
rect 2770 0 2850 2140
<< metal5 >>
rect 3000 2375 3200 2410
rect 3000 2295 3050 2375
rect 3150 2295 3200 2375
rect 3000 2260 3200 2295
rect -60 2140 3360 2200
rect -60 0 2770 2140
rect 2850 0 3360 2140
rect -60 -60 3360 0
<< via5 >>
rect 3050 2295 3150 2375
<< metal6 >>
rect 3014 2410 3186 2411
rect 3000 2375 3200 2410
rect 3000 2295 3050 2375
rect 3150 2295 3200 2375
rect 3000 2129 3200 2295
rect 11 11 3289 2129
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
<< labels >>
rlabel metal4 3000 2260 3200 2410 0 top
rlabel metal4 2764 -6 2856 2146 0 bottom
<< end >>
