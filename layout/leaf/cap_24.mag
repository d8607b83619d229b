magic
tech ihp-sg13g2
timestamp 1798000762
<< checkpaint >>
rect -1060 3146 4360 3200
rect -1136 194 4436 3146
rect -1060 -1060 4360 194
rect 1950 -1320 4200 -1060
rect 1964 -1321 4186 -1320
<< metal4 >>
rect -136 2140 -44 2146
rect -136 1200 -130 2140
rect -50 1200 -44 2140
rect -136 1194 -44 1200
rect 3344 2140 3436 2146
rect 3344 1200 3350 2140
rect 3430 1200 3436 2140
rect 3344 1194 3436 1200
rect 2950 -155 3200 -120
rect 2950 -285 3000 -155
rect 3150 -285 3200 -155
rect 2950 -320 3200 -285
<< via4 >>
rect -130 1200 -50 2140
rect 3350 1200 3430 2140
rect 3000 -285 3150 -155
<< metal5 >>
rect -60 2146 3360 2200
rect -136 2140 3436 2146
rect -136 1200 -130 2140
rect -50 1200 3350 2140
rect 3430 1200 3436 2140
rect -136 1194 3436 1200
rect -60 -60 3360 1194
rect 2950 -155 3200 -120
rect 2950 -285 3000 -155
rect 3150 -285 3200 -155
rect 2950 -320 3200 -285
<< via5 >>
rect 3000 -285 3150 -155
<< metal6 >>
rect 11 11 3289 2129
rect 2950 -155 3200 11
rect 2950 -285 3000 -155
rect 3150 -285 3200 -155
rect 2950 -320 3200 -285
rect 2964 -321 3186 -320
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
transform 1 0 0 0 1 580
box -60 -60 460 460
use cmim_unit  unit_7
timestamp 1626598923
transform 1 0 580 0 1 580
box -60 -60 460 460
use cmim_unit  unit_8
timestamp 1626598923
transform 1 0 1160 0 1 580
box -60 -60 460 460
use cmim_unit  unit_9
timestamp 1626598923
transform 1 0 1740 0 1 580
box -60 -60 460 460
use cmim_unit  unit_10
timestamp 1626598923
transform 1 0 2320 0 1 580
box -60 -60 460 460
use cmim_unit  unit_11
timestamp 1626598923
transform 1 0 2900 0 1 580
box -60 -60 460 460
use cmim_unit  unit_12
timestamp 1626598923
transform 1 0 0 0 1 1160
box -60 -60 460 460
use cmim_unit  unit_13
timestamp 1626598923
transform 1 0 580 0 1 1160
box -60 -60 460 460
use cmim_unit  unit_14
timestamp 1626598923
transform 1 0 1160 0 1 1160
box -60 -60 460 460
use cmim_unit  unit_15
timestamp 1626598923
transform 1 0 1740 0 1 1160
box -60 -60 460 460
use cmim_unit  unit_16
timestamp 1626598923
transform 1 0 2320 0 1 1160
box -60 -60 460 460
use cmim_unit  unit_17
timestamp 1626598923
transform 1 0 2900 0 1 1160
box -60 -60 460 460
use cmim_unit  unit_18
timestamp 1626598923
transform 1 0 0 0 1 1740
box -60 -60 460 460
use cmim_unit  unit_19
timestamp 1626598923
transform 1 0 580 0 1 1740
box -60 -60 460 460
use cmim_unit  unit_20
timestamp 1626598923
transform 1 0 1160 0 1 1740
box -60 -60 460 460
use cmim_unit  unit_21
timestamp 1626598923
transform 1 0 1740 0 1 1740
box -60 -60 460 460
use cmim_unit  unit_22
timestamp 1626598923
transform 1 0 2320 0 1 1740
box -60 -60 460 460
use cmim_unit  unit_23
timestamp 1626598923
transform 1 0 2900 0 1 1740
box -60 -60 460 460
<< labels >>
rlabel metal4 2950 -320 3200 -120 0 top
rlabel metal4 3344 1194 3436 2146 0 bottom
rlabel metal4 -136 1194 -44 2146 0 side
<< end >>
