* sil_loop_ring open-loop probe and lock condition
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/sil_core_ring.spice
.include ../cells/sil_loop_ring.spice

.param itail=2m ifollow=1m ibridge=0.6m igain=1.8m ioutput=3.2m vcasdrop=0.6

Vcc vcc 0 {vdd}
Vcas vcas 0 {vdd-vcasdrop}

* loop broken at the pair bases, closed at DC through the inductors
* The drive is a unit ac source for the probe and, from the control script, a sine of the ring's
* own amplitude at f180 for the driven transient. The inductors and coupling capacitors are kept
* to 1 mH and 1 uF, because 1 F at a 1 ps step nearly triples the driven transient's Newton iterations.
* The sines start at 0.125 V and 8 GHz, near what the control script sets, because a probe
* biased with no drive took its transient 25 times as long.
X1 vcc 0 vcas tail1 inp inn ep en btail1 gtail1p gtail1n otail1 out1p out1n sil_loop_ring
Itail1 tail1 0 dc {itail} pulse({itail} {itail*probe_end} 0 100p 100p 1 1)
Ifollow1p ep 0 dc {ifollow} pulse({ifollow} {ifollow*probe_end} 0 100p 100p 1 1)
Ifollow1n en 0 dc {ifollow} pulse({ifollow} {ifollow*probe_end} 0 100p 100p 1 1)
Ibridge1 btail1 0 dc {ibridge} pulse({ibridge} {ibridge*probe_end} 0 100p 100p 1 1)
Igain1p gtail1p 0 dc {igain/2} pulse({igain/2} {igain/2*probe_end} 0 100p 100p 1 1)
Igain1n gtail1n 0 dc {igain/2} pulse({igain/2} {igain/2*probe_end} 0 100p 100p 1 1)
Ioutput1 otail1 0 dc {ioutput} pulse({ioutput} {ioutput*probe_end} 0 100p 100p 1 1)
Cblock1p out1p load1p 100p
Cblock1n out1n load1n 100p
Rload1p load1p 0 50
Rload1n load1n 0 50
Lp ep inp 1m
Ln en inn 1m
Cp drivep inp 1u
Cn driven inn 1u
Vdrivep drivep 0 dc 0 ac 0.5 sin(0 0.125 8g)
Vdriven driven 0 dc 0 ac -0.5 sin(0 -0.125 8g)

* replica pair input loads the follower emitters as the closed loop does
X2 vcc 0 vcas tail2 ep en ep2 en2 sil_core_ring
Itail2 tail2 0 dc {itail} pulse({itail} {itail*probe_end} 0 100p 100p 1 1)
Ifollow2p ep2 0 dc {ifollow} pulse({ifollow} {ifollow*probe_end} 0 100p 100p 1 1)
Ifollow2n en2 0 dc {ifollow} pulse({ifollow} {ifollow*probe_end} 0 100p 100p 1 1)

* closed ring for the free-running frequency and amplitude
X3 vcc 0 vcas tail3 ep3 en3 ep3 en3 btail3 gtail3p gtail3n otail3 out3p out3n sil_loop_ring
Itail3 tail3 0 dc {itail} pulse({itail} {itail*ring_end} 0 100p 100p 1 1)
Ifollow3p ep3 0 dc {ifollow} pulse({ifollow} {ifollow*ring_end} 0 100p 100p 1 1)
Ifollow3n en3 0 dc {ifollow} pulse({ifollow} {ifollow*ring_end} 0 100p 100p 1 1)
Ibridge3 btail3 0 dc {ibridge} pulse({ibridge} {ibridge*ring_end} 0 100p 100p 1 1)
Igain3p gtail3p 0 dc {igain/2} pulse({igain/2} {igain/2*ring_end} 0 100p 100p 1 1)
Igain3n gtail3n 0 dc {igain/2} pulse({igain/2} {igain/2*ring_end} 0 100p 100p 1 1)
Ioutput3 otail3 0 dc {ioutput} pulse({ioutput} {ioutput*ring_end} 0 100p 100p 1 1)
Cblock3p out3p load3p 100p
Cblock3n out3n load3n 100p
Rload3p load3p 0 50
Rload3n load3n 0 50

* The ring starts from its symmetric operating point, kicked by 12 fC into one load node.
* An asymmetric .ic would leave twin devices at different self-heating temperatures.
Ikick 0 x3.xcore.lp pulse(0 0.3m 10p 10p 10p 30p 1)

* Each transient starts from the operating point with every sink at its full value, and the sinks
* of the part it does not need fall to probe_end or ring_end of it over the first 100 ps. A transient
* whose operating point had that part's sinks at zero left its nodes to junction leakage and gmin,
* and on some node orders of the extracted netlist Newton's first steps overflowed a self-heating
* node (NaN) and gmin and source stepping failed.
.param probe_end=1m ring_end=1

.control
set num_threads=1
option klu
save ep en inp inn tail1 x1.xcore.cp x1.xcore.lp x1.xcore.fcp x1.bt btail1 ep3 en3 x3.bt btail3 x3.xcore.fcp

* operating point
op
let vce_pair = v(x1.xcore.cp)-v(tail1)
let vce_cascode = v(x1.xcore.lp)-v(x1.xcore.cp)
let vce_follower = v(x1.xcore.fcp)-v(ep)
echo "v_load = $&v(x1.xcore.lp)"
echo "v_follower_emitter = $&v(ep)"
echo "v_tail = $&v(tail1)"
echo "vce_pair = $&vce_pair"
echo "vce_cascode = $&vce_cascode"
echo "vce_follower = $&vce_follower"

* open loop
ac dec 200 100meg 200g
set acplot = $curplot
let loop = (v(ep)-v(en))/(v(inp)-v(inn))

* The loop inverts at DC, so the lag is read from minus the loop. Without a crossing below 200 GHz
* the measures fail and the lines below that use them void the run.
let lag = 180/pi*cph(-loop)
let slope = deriv(lag)
let crossed = vecmin(lag) lt -180
meas ac gain_db find vdb(loop) at=100meg
meas ac f180 when lag=-180 cross=1
meas ac gain180_db find vdb(loop) when lag=-180 cross=1
meas ac slope180 find slope when lag=-180 cross=1
let f180_ghz = f180/1e9
let q = abs(slope180)*pi/180*f180/2
if crossed
  echo "f180_ghz = $&f180_ghz"
  echo "q = $&q"
else
  echo "no 180 degree crossing below 200 GHz"
end

* closed ring
* Figures need a ring whose swing from 3 to 4 ns is within 2% of the nanosecond before and that
* crosses zero rising at least 5 times from 2 ns. The extracted loop at slow_hot still grows by 5%
* from 1 to 3 ns. Any other ring, and a doubled line under 1 mV in
* the driven transient, end in an undefined vector, an ngspice error that voids the run.
if crossed
  * The probe and its replica go down to standby while the ring runs, because with them biased the
  * extracted ring's run took thirty times as long at tt. The ring shares only ideal sources with them.
  tran 2p 4n 0 2p
  set ringplot = $curplot
  let ring = v(ep3)-v(en3)
  let ring_injection = v(x3.bt)-v(btail3)
  meas tran settle_max max ring from=2n to=3n
  meas tran settle_min min ring from=2n to=3n
  meas tran ring_max max ring from=3n to=4n
  meas tran ring_min min ring from=3n to=4n
  let settle = settle_max-settle_min
  let swing = ring_max-ring_min

  * rising zero crossings from 2 ns
  * A sample pair without a crossing gets 1 added to its divisor, to avoid dividing by zero, and 1 s
  * added to its time, so it is never taken as the first crossing.
  let samples = length(time)
  let before = ring[0,samples-2]
  let after = ring[1,samples-1]
  let start = time[0,samples-2]
  let step = time[1,samples-1]-start
  let rising = (start ge 2n)*(before le 0)*(after gt 0)
  let crossing = start-step*before/(abs(after-before)+1-rising)
  let crossings = floor(mean(rising)*length(rising)+0.5)
  let first = vecmin(crossing+1-rising)
  let last = vecmax(rising*crossing)
  let steady = (abs(swing-settle) lt 0.02*settle)*(crossings ge 5)
  if steady
    let periods = crossings-1
    let span = last-first
    let fcore = periods/span
    let fcore_ghz = fcore/1e9
    let swing_core_mvppd = swing*1e3
    let follower_vce = v(x3.xcore.fcp)-v(ep3)
    meas tran follower_vce_max max follower_vce from=3n to=4n
    echo "fcore_ghz = $&fcore_ghz"
    echo "swing_core_mvppd = $&swing_core_mvppd"
    echo "vce_follower_peak = $&follower_vce_max"

    * lines of the ring over its whole periods, 64 points a period
    setplot new
    let periods = {$ringplot}.periods
    let time = {$ringplot}.first+vector(64*periods)*{$ringplot}.span/(64*periods)
    settype time time
    setscale time
    let core = interpolate({$ringplot}.ring)
    let injection = interpolate({$ringplot}.ring_injection)
    let phase = 2*pi*{$ringplot}.fcore*time
    let e_ring = 2*sqrt(mean(core*cos(phase))^2+mean(core*sin(phase))^2)
    let einj_ring = 2*sqrt(mean(injection*cos(2*phase))^2+mean(injection*sin(2*phase))^2)
    let einj_ratio_ring = einj_ring/e_ring
    echo "einj_ratio_ring = $&einj_ratio_ring"
    echo "ring lines: $&e_ring V at f0 on ep - en, $&einj_ring V at 2f0 on bt - btail"

    * broken loop driven at f180 with the ring's own amplitude, ring on standby
    * The drive settles within 1 ns, and its lines are read from 1 ns over whole periods of f180.
    * A 2 ps step moves the ratios by under 1% from those at 1 ps and takes 40% less time.
    * reset builds the circuit again with the new sink ends, which drops earlier alters and options.
    let drive = e_ring/2
    let drive_n = -drive
    let f0 = {$acplot}.f180
    alterparam probe_end=1
    alterparam ring_end=1m
    reset
    option klu
    alter @vdrivep[sin] = [ 0 $&drive $&f0 ]
    alter @vdriven[sin] = [ 0 $&drive_n $&f0 ]
    tran 2p 2n 0 2p
    set drivenplot = $curplot
    let core = v(ep)-v(en)
    let common = v(ep)+v(en)
    let injection = v(x1.bt)-v(btail1)

    setplot new
    let f0 = {$acplot}.f180
    let periods = floor(f0*1n)
    let time = 1n+vector(64*periods)/(64*f0)
    settype time time
    setscale time
    let core = interpolate({$drivenplot}.core)
    let common = interpolate({$drivenplot}.common)
    let injection = interpolate({$drivenplot}.injection)
    let phase = 2*pi*f0*time
    let e = 2*sqrt(mean(core*cos(phase))^2+mean(core*sin(phase))^2)
    let einj = 2*sqrt(mean(injection*cos(2*phase))^2+mean(injection*sin(2*phase))^2)
    let common_2f = 2*sqrt(mean(common*cos(2*phase))^2+mean(common*sin(2*phase))^2)
    echo "driven lines: $&e V at f0 on ep - en, $&einj V at 2f0 on bt - btail, $&common_2f V at 2f0 on ep + en"

    if einj ge 1m
      let einj_ratio = einj/e
      let lock_margin = einj_ratio/(2*{$acplot}.q)
      let cm_2f_ratio = common_2f/e
      echo "einj_ratio = $&einj_ratio"
      echo "lock_margin = $&lock_margin"
      echo "cm_2f_ratio = $&cm_2f_ratio"
    else
      echo "no doubled tone: $&einj V at 2f0 on bt - btail"
      let einj_ratio = no_doubled_tone
    end
  else
    echo "no ring figures: $&settle V pp from 2 to 3 ns, $&swing V pp from 3 to 4 ns, $&crossings rising crossings"
    let fcore_ghz = ring_not_steady
  end
end
.endc
.end
