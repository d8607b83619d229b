magic
tech ihp-sg13g2
timestamp 1797998626
<< checkpaint >>
rect -1060 -1060 4360 3200
rect 210 -1320 3090 -1060
rect 224 -1321 2446 -1320
<< metal4 >>
rect 1210 -155 1460 -120
rect 1210 -285 1260 -155
rect 1410 -285 1460 -155
rect 1210 -320 1460 -285
rect 1840 -150 2090 -120
rect 1840 -290 1870 -150
rect 2060 -290 2090 -150
rect 1840 -320 2090 -290
<< via4 >>
rect 1260 -285 1410 -155
rect 1870 -290 2060 -150
<< metal5 >>
rect -60 -60 3360 2200
rect 1210 -155 1460 -120
rect 1210 -285 1260 -155
rect 1410 -285 1460 -155
rect 1210 -320 1460 -285
rect 1840 -150 2090 -60
rect 1840 -290 1870 -150
rect 2060 -290 2090 -150
rect 1840 -320 2090 -290
<< via5 >>
rect 1260 -285 1410 -155
<< metal6 >>
rect 11 11 3289 2129
rect 1210 -155 1460 11
rect 1210 -285 1260 -155
rect 1410 -285 1460 -155
rect 1210 -320 1460 -285
rect 1224 -321 1446 -320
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
<< labels >>
rlabel metal4 1210 -320 1460 -120 0 top
rlabel metal4 1840 -320 2090 -120 0 bottom
<< end >>
