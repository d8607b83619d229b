magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797987167
<< checkpaint >>
rect -11220 2742 1940 5568
rect -11256 -2652 1986 2742
rect -11220 -3360 1940 -2652
rect -11220 -4200 -1540 -3360
<< metal1 >>
rect -9078 1244 -8750 1308
rect -9078 1044 -9014 1244
rect -8814 1044 -8750 1244
rect -9078 996 -8750 1044
rect -6215 1244 -5887 1308
rect -6215 1044 -6151 1244
rect -5951 1044 -5887 1244
rect -6215 996 -5887 1044
rect -9078 636 -7624 996
rect -7490 636 -5845 996
rect -8785 202 -8415 636
rect -7816 192 -7624 384
rect -7500 192 -7140 384
rect -7016 192 -6824 384
rect -6215 202 -5845 636
rect -5700 502 -485 562
rect -5380 222 -485 502
rect -5700 202 -485 222
rect -7900 -140 -7140 -60
rect -8660 -772 -8540 -220
rect -7580 -420 -7460 -140
rect -7016 -252 -6824 -60
rect -8864 -836 -8536 -772
rect -8864 -1036 -8800 -836
rect -8600 -1036 -8536 -836
rect -8864 -1100 -8536 -1036
rect -8272 -1160 -8172 -690
rect -7016 -696 -6824 -504
rect -7016 -1000 -6824 -948
rect -6090 -1000 -5970 -220
rect -5702 -1160 -5602 -690
rect -4750 -840 -4630 -220
rect -4362 -1160 -4262 -690
rect -3410 -840 -3290 -220
rect -3022 -1160 -2922 -690
rect -2070 -840 -1950 -220
rect -1682 -1160 -1582 -690
rect -730 -840 -610 -220
rect -342 -1160 -242 -690
rect -8320 -1260 -300 -1160
<< via1 >>
rect -9014 1044 -8814 1244
rect -6151 1044 -5951 1244
rect -5700 222 -5380 502
rect -7900 -420 -7580 -140
rect -7460 -420 -7140 -140
rect -8800 -1036 -8600 -836
rect -7016 -1100 -6824 -1000
rect -6090 -1100 -5970 -1000
rect -4750 -940 -4630 -840
rect -3410 -940 -3290 -840
rect -2070 -940 -1950 -840
rect -730 -940 -610 -840
rect -300 -1260 -60 -1160
<< metal2 >>
rect -9078 1244 -8750 1308
rect -9078 1044 -9014 1244
rect -8814 1044 -8750 1244
rect -9078 980 -8750 1044
rect -7900 1244 -6300 1308
rect -7900 1044 -7836 1244
rect -6364 1044 -6300 1244
rect -7900 920 -6300 1044
rect -6215 1244 -5887 1308
rect -6215 1044 -6151 1244
rect -5951 1044 -5887 1244
rect -6215 980 -5887 1044
rect -8785 900 -8415 920
rect -7900 560 -120 920
rect -7900 220 -5760 560
rect -7900 -140 -7140 220
rect -5700 150 -5380 222
rect -5320 220 -120 560
rect -7580 -420 -7460 -140
rect -6030 -150 -5380 150
rect -4690 -150 -120 150
rect -8864 -836 -8536 -772
rect -8864 -1036 -8800 -836
rect -8600 -1000 -8536 -836
rect -6544 -836 -6216 -772
rect -8600 -1036 -7016 -1000
rect -8864 -1100 -7016 -1036
rect -6544 -1036 -6480 -836
rect -6280 -1000 -6216 -836
rect -4630 -940 -3410 -840
rect -3290 -940 -2070 -840
rect -1950 -940 -730 -840
rect -6280 -1036 -6090 -1000
rect -6544 -1100 -6090 -1036
rect -5970 -1100 -120 -1000
<< via2 >>
rect -9014 1044 -8814 1244
rect -7836 1044 -6364 1244
rect -6151 1044 -5951 1244
rect -8785 -150 -8415 900
rect -8800 -1036 -8600 -836
rect -6480 -1036 -6280 -836
rect -300 -1260 -60 -1160
<< metal3 >>
rect -9078 1244 -8750 1308
rect -9078 1044 -9014 1244
rect -8814 1044 -8750 1244
rect -9078 980 -8750 1044
rect -7900 1244 -6300 1308
rect -7900 1044 -7836 1244
rect -6364 1044 -6300 1244
rect -7900 980 -6300 1044
rect -6215 1244 -5887 1308
rect -6215 1044 -6151 1244
rect -5951 1044 -5887 1244
rect -4438 1240 -4110 1308
rect -6215 980 -5887 1044
rect -5780 1176 -500 1240
rect -5780 920 -5716 1176
rect -8785 900 -5716 920
rect -8415 856 -5716 900
rect -7180 314 -6700 856
rect -5844 314 -5716 856
rect -564 314 -500 1176
rect -8415 250 -500 314
rect -8864 -836 -8536 -772
rect -8864 -1036 -8800 -836
rect -8600 -1036 -8536 -836
rect -8864 -1100 -8536 -1036
rect -6544 -836 -6216 -772
rect -6544 -1036 -6480 -836
rect -6280 -1036 -6216 -836
rect -6544 -1100 -6216 -1036
<< via3 >>
rect -9014 1044 -8814 1244
rect -7836 1044 -7244 1244
rect -6636 1044 -6364 1244
rect -6151 1044 -5951 1244
rect -8721 314 -8415 856
rect -8415 314 -7180 856
rect -6700 314 -5844 856
rect -5716 314 -564 1176
rect -8800 -1036 -8600 -836
rect -6480 -1036 -6280 -836
rect -300 -1260 -60 -1160
<< metal4 >>
rect -9078 1244 -8750 1308
rect -9078 1044 -9014 1244
rect -8814 1044 -8750 1244
rect -9078 980 -8750 1044
rect -7900 1244 -7180 1308
rect -7900 1044 -7836 1244
rect -7244 1044 -7180 1244
rect -7900 980 -7180 1044
rect -6700 1244 -6300 1308
rect -6700 1044 -6636 1244
rect -6364 1044 -6300 1244
rect -6700 980 -6300 1044
rect -6215 1244 -5887 1308
rect -6215 1044 -6151 1244
rect -5951 1044 -5887 1244
rect -4438 1240 -4110 1308
rect -6215 980 -5887 1044
rect -5780 1176 -500 1240
rect -5780 920 -5716 1176
rect -8785 856 -5716 920
rect -8785 314 -8721 856
rect -7180 314 -6700 856
rect -5844 314 -5716 856
rect -564 314 -500 1176
rect -8785 250 -500 314
rect -8864 -836 -8536 -772
rect -8864 -1036 -8800 -836
rect -8600 -1036 -8536 -836
rect -8864 -1100 -8536 -1036
rect -6544 -836 -6216 -772
rect -6544 -1036 -6480 -836
rect -6280 -1036 -6216 -836
rect -6544 -1100 -6216 -1036
<< via4 >>
rect -9014 1044 -8814 1244
rect -7836 1044 -7244 1244
rect -6636 1044 -6364 1244
rect -6151 1044 -5951 1244
rect -5716 314 -564 1176
rect -8800 -1036 -8600 -836
rect -6480 -1036 -6280 -836
rect -300 -1260 -60 -1160
<< metal5 >>
rect -9220 2408 -7020 3568
rect -6900 2528 -60 3568
rect -9220 1368 -4700 2408
rect -4580 1368 -60 2528
rect -9078 1244 -8750 1308
rect -9078 1044 -9014 1244
rect -8814 1044 -8750 1244
rect -9078 980 -8750 1044
rect -7900 1244 -7180 1368
rect -7900 1044 -7836 1244
rect -7244 1044 -7180 1244
rect -7900 980 -7180 1044
rect -6700 1244 -6300 1368
rect -6700 1044 -6636 1244
rect -6364 1044 -6300 1244
rect -6700 980 -6300 1044
rect -6215 1244 -5887 1308
rect -6215 1044 -6151 1244
rect -5951 1044 -5887 1244
rect -4438 1240 -4110 1308
rect -6215 980 -5887 1044
rect -5780 1176 -500 1240
rect -5780 314 -5716 1176
rect -564 314 -500 1176
rect -5780 250 -500 314
rect -8864 -836 -8536 -772
rect -8864 -1036 -8800 -836
rect -8600 -1036 -8536 -836
rect -8864 -1100 -8536 -1036
rect -6544 -836 -6216 -772
rect -6544 -1036 -6480 -836
rect -6280 -1036 -6216 -836
rect -6544 -1100 -6216 -1036
rect -300 -1160 -60 1368
rect -9220 -1260 -300 -1160
rect -9220 -1360 -60 -1260
rect -9220 -2200 -3540 -1360
<< via5 >>
rect -9014 1044 -8814 1244
rect -6151 1044 -5951 1244
rect -4374 314 -564 1176
rect -8800 -1036 -8600 -836
rect -6480 -1036 -6280 -836
<< metal6 >>
rect -9078 1510 -7162 3426
rect -6758 2670 -202 3426
rect -6758 1510 -4842 2266
rect -9078 1244 -8750 1510
rect -9078 1044 -9014 1244
rect -8814 1044 -8750 1244
rect -9078 980 -8750 1044
rect -6215 1244 -5887 1510
rect -6215 1044 -6151 1244
rect -5951 1044 -5887 1244
rect -6215 980 -5887 1044
rect -4438 1176 -202 2670
rect -4438 314 -4374 1176
rect -564 314 -202 1176
rect -4438 250 -202 314
rect -8864 -836 -8536 -772
rect -8864 -1036 -8800 -836
rect -8600 -1036 -8536 -836
rect -8864 -1320 -8536 -1036
rect -6544 -836 -6216 -772
rect -6544 -1036 -6480 -836
rect -6280 -1036 -6216 -836
rect -6544 -1302 -6216 -1036
rect -7918 -2058 -3682 -1302
use cmim_unit  base_cap
timestamp 1626578697
transform 1 0 -9100 0 1 -2080
box -120 -120 920 920
use cmim_unit  bias_cap_0
timestamp 1626578697
transform 1 0 -4460 0 1 -2080
box -120 -120 920 920
use cmim_unit  bias_cap_1
timestamp 1626578697
transform 1 0 -5620 0 1 -2080
box -120 -120 920 920
use cmim_unit  bias_cap_2
timestamp 1626578697
transform 1 0 -6780 0 1 -2080
box -120 -120 920 920
use cmim_unit  bias_cap_3
timestamp 1626578697
transform 1 0 -7940 0 1 -2080
box -120 -120 920 920
use cmim_unit  bypass_cap_0
timestamp 1626578697
transform 1 0 -9100 0 1 1488
box -120 -120 920 920
use cmim_unit  bypass_cap_1
timestamp 1626578697
transform 1 0 -7940 0 1 1488
box -120 -120 920 920
use cmim_unit  bypass_cap_2
timestamp 1626578697
transform 1 0 -9100 0 1 2648
box -120 -120 920 920
use cmim_unit  bypass_cap_3
timestamp 1626578697
transform 1 0 -7940 0 1 2648
box -120 -120 920 920
use npn13g2_1  cascode
timestamp 1626578697
transform 1 0 -6030 0 1 0
box -656 -652 656 742
use rppd_unit  collector_load_a
timestamp 1626578697
transform 1 0 -7820 0 1 -34
box 0 -86 200 286
use rppd_unit  collector_load_b
timestamp 1626578697
transform 1 0 -7820 0 1 410
box 0 -86 200 286
use cmim_unit  emitter_cap_0
timestamp 1626578697
transform 1 0 -980 0 1 1488
box -120 -120 920 920
use cmim_unit  emitter_cap_1
timestamp 1626578697
transform 1 0 -2140 0 1 1488
box -120 -120 920 920
use cmim_unit  emitter_cap_2
timestamp 1626578697
transform 1 0 -3300 0 1 1488
box -120 -120 920 920
use cmim_unit  emitter_cap_3
timestamp 1626578697
transform 1 0 -4460 0 1 1488
box -120 -120 920 920
use cmim_unit  emitter_cap_4
timestamp 1626578697
transform 1 0 -980 0 1 2648
box -120 -120 920 920
use cmim_unit  emitter_cap_5
timestamp 1626578697
transform 1 0 -2140 0 1 2648
box -120 -120 920 920
use cmim_unit  emitter_cap_6
timestamp 1626578697
transform 1 0 -3300 0 1 2648
box -120 -120 920 920
use cmim_unit  emitter_cap_7
timestamp 1626578697
transform 1 0 -4460 0 1 2648
box -120 -120 920 920
use cmim_unit  emitter_cap_8
timestamp 1626578697
transform 1 0 -5620 0 1 2648
box -120 -120 920 920
use cmim_unit  emitter_cap_9
timestamp 1626578697
transform 1 0 -6780 0 1 2648
box -120 -120 920 920
use rppd_unit  feedback_a
timestamp 1626578697
transform 1 0 -7020 0 1 -478
box 0 -86 200 286
use rppd_unit  feedback_b
timestamp 1626578697
transform 1 0 -7020 0 1 -34
box 0 -86 200 286
use rppd_unit  feedback_c
timestamp 1626578697
transform 1 0 -7020 0 1 410
box 0 -86 200 286
use rppd_unit  feedback_d
timestamp 1626578697
transform 1 0 -7020 0 1 -922
box 0 -86 200 286
use npn13g2_1  follower
timestamp 1626578697
transform 1 0 -8600 0 1 0
box -656 -652 656 742
use rppd_unit  load_a
timestamp 1626578697
transform 1 0 -7420 0 1 -34
box 0 -86 200 286
use rppd_unit  load_b
timestamp 1626578697
transform 1 0 -7420 0 1 410
box 0 -86 200 286
use cmim_unit  load_cap_0
timestamp 1626578697
transform 1 0 -6780 0 1 1488
box -120 -120 920 920
use cmim_unit  load_cap_1
timestamp 1626578697
transform 1 0 -5620 0 1 1488
box -120 -120 920 920
use npn13g2_1  pair_a
timestamp 1626578697
transform 1 0 -670 0 1 0
box -656 -652 656 742
use npn13g2_1  pair_b
timestamp 1626578697
transform 1 0 -2010 0 1 0
box -656 -652 656 742
use npn13g2_1  pair_c
timestamp 1626578697
transform 1 0 -3350 0 1 0
box -656 -652 656 742
use npn13g2_1  pair_d
timestamp 1626578697
transform 1 0 -4690 0 1 0
box -656 -652 656 742
use ptap1_unit  tie_cascode
timestamp 1626578697
transform 1 0 -5730 0 1 -828
box -26 -26 182 182
use ptap1_unit  tie_follower
timestamp 1626578697
transform 1 0 -8300 0 1 -828
box -26 -26 182 182
use ptap1_unit  tie_pair_a
timestamp 1626578697
transform 1 0 -370 0 1 -828
box -26 -26 182 182
use ptap1_unit  tie_pair_b
timestamp 1626578697
transform 1 0 -1710 0 1 -828
box -26 -26 182 182
use ptap1_unit  tie_pair_c
timestamp 1626578697
transform 1 0 -3050 0 1 -828
box -26 -26 182 182
use ptap1_unit  tie_pair_d
timestamp 1626578697
transform 1 0 -4390 0 1 -828
box -26 -26 182 182
<< end >>
