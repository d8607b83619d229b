* sil_core open-loop probe and free-running check
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/sil_core.spice

.param itail=2m ifollow=1m vcasdrop=0.6

* loop broken at the pair bases, closed at DC through the inductors
Vcc vcc 0 {vdd}
Vcas vcas 0 {vdd-vcasdrop}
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

* The ring starts from its symmetric operating point, kicked by 12 fC into one load node.
* An asymmetric .ic would leave the two halves at different self-heating temperatures.
Ikick 0 x3.lp pulse(0 0.3m 10p 10p 10p 30p 1)

.control
set num_threads=1
option klu

* operating point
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

* open loop
ac dec 200 100meg 200g
let loop = (v(ep)-v(en))/(v(inp)-v(inn))

* the loop inverts at DC, so the lag is read from minus the loop
let lag = 180/pi*cph(-loop)
let slope = deriv(lag)
meas ac gain_db find vdb(loop) at=100meg
if vecmin(lag) lt -180
  meas ac f180 when lag=-180 cross=1
  meas ac gain180_db find vdb(loop) when lag=-180 cross=1
  meas ac slope180 find slope when lag=-180 cross=1
  let f180_ghz = f180/1e9
  let q = abs(slope180)*pi/180*f180/2
  echo "f180_ghz = $&f180_ghz"
  echo "q = $&q"
else
  echo "no 180 degree crossing below 200 GHz"
end

* closed ring
tran 1p 4n 0 1p
let ring = v(ep3)-v(en3)
meas tran settle_max max ring from=1n to=2n
meas tran settle_min min ring from=1n to=2n
meas tran ring_max max ring from=2n to=4n
meas tran ring_min min ring from=2n to=4n
let settle = settle_max-settle_min
let swing = ring_max-ring_min

* A ring whose last 2 ns swing more than 2% away from the nanosecond before has died out or
* not settled, and gets no figures. The 14 periods counted from 1 ns fit in the run down to 5 GHz.
if abs(swing-settle) lt 0.02*settle
  meas tran first when ring=0 rise=1 td=1n
  meas tran last when ring=0 rise=15 td=1n
  let fcore_ghz = 14/(last-first)/1e9
  let swing_core_mvppd = swing*1e3
  let follower_vce = v(x3.fcp)-v(ep3)
  meas tran follower_vce_max max follower_vce from=2n to=4n
  echo "fcore_ghz = $&fcore_ghz"
  echo "swing_core_mvppd = $&swing_core_mvppd"
  echo "vce_follower_peak = $&follower_vce_max"
else
  echo "no ring figures: $&settle V pp from 1 to 2 ns, $&swing V pp from 2 to 4 ns"
end
.endc
.end
