* sil_core open-loop probe and free-running check
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/sil_core.spice

.param vcc=3.3 vcas=2.7 itail=2m ifollow=1m

* loop broken at the pair bases, closed at DC through the inductors
Vcc vcc 0 {vcc}
Vcas vcas 0 {vcas}
X1 vcc 0 vcas tail1 inp inn ep en sil_core
Itail1 tail1 0 {itail}
Ifollow1p ep 0 {ifollow}
Ifollow1n en 0 {ifollow}
Lp ep inp 1
Ln en inn 1
Cp drivep inp 1
Cn driven inn 1
Vdrivep drivep 0 dc 0 ac 0.5
Vdriven driven 0 dc 0 ac -0.5

* replica stage loads the follower emitters as the closed loop does
X2 vcc 0 vcas tail2 ep en ep2 en2 sil_core
Itail2 tail2 0 {itail}
Ifollow2p ep2 0 {ifollow}
Ifollow2n en2 0 {ifollow}

* closed ring for the free-running frequency
X3 vcc 0 vcas tail3 ep3 en3 ep3 en3 sil_core
Itail3 tail3 0 {itail}
Ifollow3p ep3 0 {ifollow}
Ifollow3n en3 0 {ifollow}
.ic v(x3.lp)=2.5 v(x3.ln)=2.8

.control
set num_threads=1
op
let vce_pair = v(x1.cp)-v(tail1)
let vce_cascode = v(x1.lp)-v(x1.cp)
let vce_follower = v(x1.fcp)-v(ep)
echo "v_load = $&v(x1.lp)"
echo "v_follower_emitter = $&v(ep)"
echo "v_tail = $&v(tail1)"
echo "vce_pair = $&vce_pair"
echo "vce_cascode = $&vce_cascode"
echo "vce_follower = $&vce_follower"

ac dec 200 100meg 200g
let loop = (v(ep)-v(en))/(v(inp)-v(inn))

* the loop inverts at DC, so the lag is read from minus the loop
let lag = 180/pi*cph(-loop)
let slope = deriv(lag)
meas ac gain_db find vdb(loop) at=100meg
meas ac f180 when lag=-180 cross=1
meas ac gain180_db find vdb(loop) when lag=-180 cross=1
meas ac slope180 find slope when lag=-180 cross=1
let f180_ghz = f180/1e9
let q = abs(slope180)*pi/180*f180/2
echo "f180_ghz = $&f180_ghz"
echo "q = $&q"

tran 1p 8n 0 1p
let ring = v(ep3)-v(en3)
meas tran first when ring=0 rise=20
meas tran last when ring=0 rise=40
meas tran ring_max max ring from=4n to=8n
meas tran ring_min min ring from=4n to=8n
let fcore_ghz = 20/(last-first)/1e9
let swing_core_mvppd = (ring_max-ring_min)*1e3
echo "fcore_ghz = $&fcore_ghz"
echo "swing_core_mvppd = $&swing_core_mvppd"
.endc
.end
