* sil_loop_ring bridge driven alone at a known core amplitude
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/sil_core_ring.spice
.include ../../cells/sil_loop_ring.spice

* bias of the open-loop bench, and its driven line at tt on the schematic (E on ep - en at f180)
.param itail=2.44m ifollow=0.96m ibridge=0.14m igain=2m ioutput=3.3m vcasdrop=0.80
.param vdd=3.3 amplitude=0.118077 frequency=9.78954g
.csparam frequency={frequency}

Vcc vcc 0 {vdd}
Vcas vcas 0 {vdd-vcasdrop}
X1 vcc 0 vcas tail inp inn ep en btail gtailp gtailn otail outp outn sil_loop_ring
Itail tail 0 {itail}
Ifollowp ep 0 {ifollow}
Ifollown en 0 {ifollow}
Ibridge btail 0 {ibridge}
Igainp gtailp 0 {igain/2}
Igainn gtailn 0 {igain/2}
Ioutput otail 0 {ioutput}
Cblockp outp loadp 100p
Cblockn outn loadn 100p
Rloadp loadp 0 50
Rloadn loadn 0 50

* core held still: pair inputs at the follower emitters' DC level, grounded at RF
Lp ep inp 1m
Ln en inn 1m
Cp inp 0 1u
Cn inn 0 1u

* Ideal sines on ep and en through 1 uF, so the followers keep their own DC level and the
* sources set every RF volt on the emitters.
Cdrivep drivep ep 1u
Cdriven driven en 1u
Vdrivep drivep 0 dc 0 sin(0 {amplitude/2} {frequency})
Vdriven driven 0 dc 0 sin(0 {-amplitude/2} {frequency})

.control
set num_threads=1
option klu
save ep en x1.bt btail
tran 1p 2n 0 1p
set drivenplot = $curplot
let core = v(ep)-v(en)
let injection = v(x1.bt)-v(btail)

* lines from 1 ns over whole periods, 64 points a period
setplot new
let f0 = {$drivenplot}.frequency
let periods = floor(f0*1n)
let time = 1n+vector(64*periods)/(64*f0)
settype time time
setscale time
let core = interpolate({$drivenplot}.core)
let injection = interpolate({$drivenplot}.injection)
let phase = 2*pi*f0*time
let e = 2*sqrt(mean(core*cos(phase))^2+mean(core*sin(phase))^2)
let einj = 2*sqrt(mean(injection*cos(2*phase))^2+mean(injection*sin(2*phase))^2)
let einj_ratio = einj/e
echo "driven lines: $&e V at f0 on ep - en, $&einj V at 2f0 on bt - btail"
echo "einj_ratio = $&einj_ratio"
.endc
.end
