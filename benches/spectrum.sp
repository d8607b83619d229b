* sil_loop_ring doubled-output spectrum, written by gradient-sizer from sizes/sil_vco_ring.tcl
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/sil_core_ring.spice
.include ../cells/sil_loop_ring.spice

.param itail0=2.5m itail1=-0.1m ifollow0=0.9m ifollow1=0.1m ibridge=0.14m igain=2m ioutput=3.3m vcasdrop=0.80

* bench tails until the bias network exists
* pair tail = itail0 + itail1*vctrl, each follower tail = ifollow0 + ifollow1*vctrl
* The gain stage's two emitters have a sink of igain/2 each. vctrl comes from sign-off.
Vcc vcc 0 {vdd}
Vcas vcas 0 {vdd-vcasdrop}
X1 vcc 0 vcas tail ep en ep en btail gtailp gtailn otail outp outn sil_loop_ring
Itail tail 0 {itail0+itail1*vctrl}
Ifollowp ep 0 {ifollow0+ifollow1*vctrl}
Ifollown en 0 {ifollow0+ifollow1*vctrl}
Ibridge btail 0 {ibridge}
Igainp gtailp 0 {igain/2}
Igainn gtailn 0 {igain/2}
Ioutput otail 0 {ioutput}

* 50 ohm per side behind a DC block
* The 100 pF blocks keep the droop of a limited 14 GHz output under 0.4%, which 10 pF would not.
Cblockp outp loadp 100p
Cblockn outn loadn 100p
Rloadp loadp 0 50
Rloadn loadn 0 50

* The ring starts from its symmetric operating point, kicked by 12 fC into one follower emitter.
* An asymmetric .ic would leave twin devices at different self-heating temperatures (a half-rate tone).
Ikick 0 ep pulse(0 0.3m 10p 10p 10p 30p 1)

.control
set num_threads=1
option klu
set specwindow=hanning
save ep en loadp loadn

* op solves the symmetric point, and tran (no uic) starts from it, solving it again at time zero.
* A 2 ps step moved the extracted loop's figures by under 0.7% from those at 1 ps, in half the time.
op
let pair_ma = 1e3*@itail[dc]
let follower_ma = 1e3*@ifollowp[dc]
echo "bench tails: pair $&pair_ma mA, each follower $&follower_ma mA"
tran 2p 8n 0 2p
set ringplot = $curplot
let core = v(ep)-v(en)
let out = v(loadp)-v(loadn)

* rising zero crossings of the core from 3 ns on
* A sample pair without a crossing gets 1 added to its divisor, to avoid dividing by zero, and 1 s
* added to its time, so it is never taken as the first crossing.
let samples = length(time)
let before = core[0,samples-2]
let after = core[1,samples-1]
let start = time[0,samples-2]
let step = time[1,samples-1]-start
let rising = (start ge 3n)*(before le 0)*(after gt 0)
let crossing = start-step*before/(abs(after-before)+1-rising)
let crossings = floor(mean(rising)*length(rising)+0.5)
let first = vecmin(crossing+1-rising)
let last = vecmax(rising*crossing)
let late = time ge 3n
let core_pp = vecmax(core-1e3*(1-late))-vecmin(core+1e3*(1-late))

* Figures need 8 whole core periods and 20 mVpp on the core. Below that there is no frequency,
* so sign-off finds the figures missing and fails the run.
let oscillating = (crossings ge 9)*(core_pp ge 20m)
if oscillating
  let periods = crossings-1
  let span = last-first
  let fcore_ghz = periods/span/1e9
  let fout_ghz = 2*fcore_ghz
  echo "fcore_ghz = $&fcore_ghz"
  echo "fout_ghz = $&fout_ghz"
  let core_mvppd = 1e3*core_pp
  echo "core_mvppd = $&core_mvppd"

  * doubled-rate cycles, 64 points each
  * The span is cut into half core periods at the mean crossing times. Each piece holds one whole
  * doubled cycle, so both its extremes fall inside whatever the output's phase.
  setplot new
  set cycleplot = $curplot
  let periods = {$ringplot}.periods
  let time = {$ringplot}.first+vector(128*periods+1)*{$ringplot}.span/(128*periods)
  settype time time
  setscale time
  let out = interpolate({$ringplot}.out)
  let cycle = 0
  let cycle_pp = 1e3
  while cycle lt 2*periods
    let piece = out[64*cycle,64*cycle+64]
    let piece_pp = vecmax(piece)-vecmin(piece)
    if piece_pp lt cycle_pp
      let cycle_pp = piece_pp
    end
    let cycle = cycle+1
  end

  * spectrum of 4096 points over the span, a whole number of core periods
  * ngspice-45 scales its windows to a mean of one and its fft to the single-sided amplitude, so no
  * correction is applied (a 100 mV sine reads 100 mV, within 0.2%).
  setplot new
  let time = {$ringplot}.first+vector(4096)*{$ringplot}.span/4096
  settype time time
  setscale time
  let out = interpolate({$ringplot}.out)
  let core = interpolate({$ringplot}.core)
  fft out core
  let periods = {$ringplot}.periods
  let line_core = vecmax(mag(out[periods-1,periods+1]))
  let line_out = vecmax(mag(out[2*periods-1,2*periods+1]))

  * A core locked to its own doubled tone would run with its strongest line at the doubled rate.
  let core_line_f = vecmax(mag(core[periods-1,periods+1]))
  let core_line_2f = vecmax(mag(core[2*periods-1,2*periods+1]))
  let core_2f_dbc = db(core_line_2f/core_line_f)
  echo "core_2f_dbc = $&core_2f_dbc"

  * swing, the smaller of the doubled tone and the smallest cycle
  let tone_mvppd = 2e3*line_out
  let cycle_mvppd = 1e3*{$cycleplot}.cycle_pp
  let swing_mvppd = cycle_mvppd
  if tone_mvppd lt cycle_mvppd
    let swing_mvppd = tone_mvppd
  end
  echo "swing_mvppd = $&swing_mvppd"
  echo "swing readings: doubled tone $&tone_mvppd mVppd, smallest cycle $&cycle_mvppd mVppd"

  * a doubled line under 1 mV leaves the ratio to numerical noise
  if line_out ge 1m
    let half_rate_dbc = db(line_core/line_out)
    echo "half_rate_dbc = $&half_rate_dbc"
  else
    echo "no half-rate figure: the doubled line is $&line_out V, under 1 mV"
  end
else
  echo "no spectrum: the core did not oscillate ($&crossings rising crossings and $&core_pp V pp from 3 ns)"
end
.endc
.end
