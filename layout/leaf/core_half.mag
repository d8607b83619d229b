magic
tech ihp-sg13g2
timestamp 1797976355
<< checkpaint >>
rect -5610 1371 970 2204
rect -5628 -1326 993 1371
rect -5610 -1680 970 -1326
rect -5610 -2100 -770 -1680
<< metal1 >>
rect -3745 622 -3581 654
rect -3745 522 -3713 622
rect -3613 522 -3581 622
rect -3745 460 -3581 522
rect -3745 390 -2985 460
rect -3500 348 -3420 390
rect -3708 318 -3412 348
rect -4220 101 -3860 160
rect -3708 96 -3612 192
rect -3508 96 -3412 192
rect -3045 110 -2985 390
rect -2720 390 -305 460
rect -2720 350 -2640 390
rect -2375 110 -2315 390
rect -1705 110 -1645 390
rect -1035 110 -975 390
rect -365 110 -305 390
rect -3812 -5 -3708 0
rect -3812 -30 -3800 -5
rect -3908 -60 -3800 -30
rect -3812 -85 -3800 -60
rect -3720 -30 -3708 -5
rect -3720 -60 -3612 -30
rect -3720 -85 -3708 -60
rect -3812 -90 -3708 -85
rect -4330 -252 -4270 -110
rect -3508 -126 -3412 -30
rect -4330 -282 -3412 -252
rect -4330 -386 -4270 -282
rect -4432 -418 -4268 -386
rect -4432 -518 -4400 -418
rect -4300 -518 -4268 -418
rect -4432 -550 -4268 -518
rect -4136 -580 -4086 -345
rect -3045 -500 -2985 -110
rect -2851 -580 -2801 -345
rect -2375 -420 -2315 -110
rect -2181 -580 -2131 -345
rect -1705 -420 -1645 -110
rect -1511 -580 -1461 -345
rect -1035 -420 -975 -110
rect -841 -580 -791 -345
rect -365 -420 -305 -110
rect -171 -580 -121 -345
rect -4160 -630 -150 -580
<< via1 >>
rect -3713 522 -3613 622
rect -2720 270 -2640 350
rect -3800 -85 -3720 -5
rect -4400 -518 -4300 -418
rect -3045 -550 -2985 -500
rect -2375 -470 -2315 -420
rect -1705 -470 -1645 -420
rect -1035 -470 -975 -420
rect -365 -470 -305 -420
rect -150 -630 -30 -580
<< metal2 >>
rect -4230 622 -4066 654
rect -4230 522 -4198 622
rect -4098 522 -4066 622
rect -4230 460 -4066 522
rect -3745 622 -3581 654
rect -3745 522 -3713 622
rect -3613 522 -3581 622
rect -3745 490 -3581 522
rect -4230 380 -60 460
rect -4330 0 -4270 380
rect -3800 -5 -3720 380
rect -2720 75 -2640 270
rect -3015 -75 -2640 75
rect -2345 -75 -60 75
rect -4432 -418 -4268 -386
rect -4432 -518 -4400 -418
rect -4300 -518 -4268 -418
rect -4432 -550 -4268 -518
rect -3272 -418 -3108 -386
rect -3272 -518 -3240 -418
rect -3140 -500 -3108 -418
rect -2315 -470 -1705 -420
rect -1645 -470 -1035 -420
rect -975 -470 -365 -420
rect -3140 -518 -3045 -500
rect -3272 -550 -3045 -518
rect -2985 -550 -60 -500
<< via2 >>
rect -4198 522 -4098 622
rect -3713 522 -3613 622
rect -4330 380 -4270 460
rect -4400 -518 -4300 -418
rect -3240 -518 -3140 -418
rect -150 -630 -30 -580
<< metal3 >>
rect -4230 622 -4066 654
rect -4230 522 -4198 622
rect -4098 522 -4066 622
rect -4230 490 -4066 522
rect -3745 622 -3581 654
rect -3745 522 -3713 622
rect -3613 522 -3581 622
rect -3745 490 -3581 522
rect -3272 622 -3108 654
rect -3272 522 -3240 622
rect -3140 522 -3108 622
rect -3272 460 -3108 522
rect -4270 380 -3108 460
rect -4432 -418 -4268 -386
rect -4432 -518 -4400 -418
rect -4300 -518 -4268 -418
rect -4432 -550 -4268 -518
rect -3272 -418 -3108 -386
rect -3272 -518 -3240 -418
rect -3140 -518 -3108 -418
rect -3272 -550 -3108 -518
<< via3 >>
rect -4198 522 -4098 622
rect -3713 522 -3613 622
rect -3240 522 -3140 622
rect -4400 -518 -4300 -418
rect -3240 -518 -3140 -418
rect -150 -630 -30 -580
<< metal4 >>
rect -4230 622 -4066 654
rect -4230 522 -4198 622
rect -4098 522 -4066 622
rect -4230 490 -4066 522
rect -3745 622 -3581 654
rect -3745 522 -3713 622
rect -3613 522 -3581 622
rect -3745 490 -3581 522
rect -3272 622 -3108 654
rect -3272 522 -3240 622
rect -3140 522 -3108 622
rect -3272 490 -3108 522
rect -4432 -418 -4268 -386
rect -4432 -518 -4400 -418
rect -4300 -518 -4268 -418
rect -4432 -550 -4268 -518
rect -3272 -418 -3108 -386
rect -3272 -518 -3240 -418
rect -3140 -518 -3108 -418
rect -3272 -550 -3108 -518
<< via4 >>
rect -4198 522 -4098 622
rect -3713 522 -3613 622
rect -3240 522 -3140 622
rect -4400 -518 -4300 -418
rect -3240 -518 -3140 -418
rect -150 -630 -30 -580
<< metal5 >>
rect -4610 684 -3510 1204
rect -3450 684 -30 1204
rect -4230 622 -4066 684
rect -4230 522 -4198 622
rect -4098 522 -4066 622
rect -4230 490 -4066 522
rect -3745 622 -3581 654
rect -3745 522 -3713 622
rect -3613 522 -3581 622
rect -3745 490 -3581 522
rect -3272 622 -3108 654
rect -3272 522 -3240 622
rect -3140 522 -3108 622
rect -3272 490 -3108 522
rect -4432 -418 -4268 -386
rect -4432 -518 -4400 -418
rect -4300 -518 -4268 -418
rect -4432 -550 -4268 -518
rect -3272 -418 -3108 -386
rect -3272 -518 -3240 -418
rect -3140 -518 -3108 -418
rect -3272 -550 -3108 -518
rect -150 -580 -30 684
rect -4610 -630 -150 -580
rect -4610 -680 -30 -630
rect -4610 -1100 -1770 -680
<< via5 >>
rect -3713 522 -3613 622
rect -3240 522 -3140 622
rect -4400 -518 -4300 -418
rect -3240 -518 -3140 -418
<< metal6 >>
rect -4539 755 -3581 1133
rect -3379 755 -101 1133
rect -3745 622 -3581 755
rect -3745 522 -3713 622
rect -3613 522 -3581 622
rect -3745 490 -3581 522
rect -3272 622 -3108 755
rect -3272 522 -3240 622
rect -3140 522 -3108 622
rect -3272 490 -3108 522
rect -4432 -418 -4268 -386
rect -4432 -518 -4400 -418
rect -4300 -518 -4268 -418
rect -4432 -660 -4268 -518
rect -3272 -418 -3108 -386
rect -3272 -518 -3240 -418
rect -3140 -518 -3108 -418
rect -3272 -651 -3108 -518
rect -3959 -1029 -1841 -651
use cmim_unit  base_cap
timestamp 1626576916
transform 1 0 -4550 0 1 -1040
box -60 -60 460 460
use cmim_unit  bias_cap_0
timestamp 1626576916
transform 1 0 -2230 0 1 -1040
box -60 -60 460 460
use cmim_unit  bias_cap_1
timestamp 1626576916
transform 1 0 -2810 0 1 -1040
box -60 -60 460 460
use cmim_unit  bias_cap_2
timestamp 1626576916
transform 1 0 -3390 0 1 -1040
box -60 -60 460 460
use cmim_unit  bias_cap_3
timestamp 1626576916
transform 1 0 -3970 0 1 -1040
box -60 -60 460 460
use npn13g2_1  cascode
timestamp 1626576916
transform 1 0 -3015 0 1 0
box -328 -326 328 371
use rppd_unit  collector_load
timestamp 1626576916
transform 1 0 -3910 0 1 -17
box 0 -43 100 143
use cmim_unit  emitter_cap_0
timestamp 1626576916
transform 1 0 -490 0 1 744
box -60 -60 460 460
use cmim_unit  emitter_cap_1
timestamp 1626576916
transform 1 0 -1070 0 1 744
box -60 -60 460 460
use cmim_unit  emitter_cap_2
timestamp 1626576916
transform 1 0 -1650 0 1 744
box -60 -60 460 460
use cmim_unit  emitter_cap_3
timestamp 1626576916
transform 1 0 -2230 0 1 744
box -60 -60 460 460
use cmim_unit  emitter_cap_4
timestamp 1626576916
transform 1 0 -2810 0 1 744
box -60 -60 460 460
use cmim_unit  emitter_cap_5
timestamp 1626576916
transform 1 0 -3390 0 1 744
box -60 -60 460 460
use rppd_unit  feedback_a
timestamp 1626576916
transform 1 0 -3510 0 1 -239
box 0 -43 100 143
use rppd_unit  feedback_b
timestamp 1626576916
transform 1 0 -3510 0 1 -17
box 0 -43 100 143
use rppd_unit  feedback_c
timestamp 1626576916
transform 1 0 -3510 0 1 205
box 0 -43 100 143
use npn13g2_1  follower
timestamp 1626576916
transform 1 0 -4300 0 1 0
box -328 -326 328 371
use rppd_unit  load_a
timestamp 1626576916
transform 1 0 -3710 0 1 -17
box 0 -43 100 143
use rppd_unit  load_b
timestamp 1626576916
transform 1 0 -3710 0 1 205
box 0 -43 100 143
use cmim_unit  load_cap_0
timestamp 1626576916
transform 1 0 -3970 0 1 744
box -60 -60 460 460
use cmim_unit  load_cap_1
timestamp 1626576916
transform 1 0 -4550 0 1 744
box -60 -60 460 460
use npn13g2_1  pair_a
timestamp 1626576916
transform 1 0 -335 0 1 0
box -328 -326 328 371
use npn13g2_1  pair_b
timestamp 1626576916
transform 1 0 -1005 0 1 0
box -328 -326 328 371
use npn13g2_1  pair_c
timestamp 1626576916
transform 1 0 -1675 0 1 0
box -328 -326 328 371
use npn13g2_1  pair_d
timestamp 1626576916
transform 1 0 -2345 0 1 0
box -328 -326 328 371
use ptap1_unit  tie_cascode
timestamp 1626576916
transform 1 0 -2865 0 1 -414
box -13 -13 91 91
use ptap1_unit  tie_follower
timestamp 1626576916
transform 1 0 -4150 0 1 -414
box -13 -13 91 91
use ptap1_unit  tie_pair_a
timestamp 1626576916
transform 1 0 -185 0 1 -414
box -13 -13 91 91
use ptap1_unit  tie_pair_b
timestamp 1626576916
transform 1 0 -855 0 1 -414
box -13 -13 91 91
use ptap1_unit  tie_pair_c
timestamp 1626576916
transform 1 0 -1525 0 1 -414
box -13 -13 91 91
use ptap1_unit  tie_pair_d
timestamp 1626576916
transform 1 0 -2195 0 1 -414
box -13 -13 91 91
<< end >>
