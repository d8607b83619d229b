magic
tech ihp-sg13g2
timestamp 1798001555
<< checkpaint >>
rect -1328 1080 1328 1371
rect -1335 -1080 1335 1080
rect -1335 -1290 1328 -1080
rect -1328 -1326 1328 -1290
rect -863 -1427 1241 -1326
<< metal1 >>
rect -50 280 50 295
rect -50 210 -30 280
rect 30 210 50 280
rect -50 120 50 210
rect -50 -205 50 -110
rect -50 -275 -30 -205
rect 30 -275 50 -205
rect -50 -290 50 -275
<< via1 >>
rect -30 210 30 280
rect -30 -275 30 -205
<< metal2 >>
rect -160 280 50 305
rect -160 210 -30 280
rect 30 210 50 280
rect -160 185 50 210
rect -335 -80 335 80
rect -335 -205 50 -190
rect -335 -275 -30 -205
rect 30 -275 50 -205
rect -335 -290 50 -275
use npn13g2_1  device
timestamp 1626598923
transform 1 0 0 0 1 0
box -328 -326 328 371
use ptap1_unit  tie
timestamp 1626598923
transform 1 0 150 0 1 -414
box -13 -13 91 91
<< labels >>
rlabel metal2 -160 185 50 305 0 c
rlabel metal2 -335 -290 50 -190 0 b
rlabel metal2 -335 -80 335 80 0 e
<< end >>
