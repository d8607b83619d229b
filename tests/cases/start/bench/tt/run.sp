* run at tt, 3.3 V, 27 C
.temp 27
.param vdd=3.3
.include cells.spice
Vcc vcc 0 {vdd}
X1 vcc 0 a b cell
Vdrive drive 0 dc 0 sin(0 0 1g)
Vprobe probe_on 0 dc 1 pulse(1 1m 0 100p 100p 1 1)
Gsink a 0 probe_on 0 1m
Ikick 0 x1.mid pulse(0 0.3m 10p 10p 10p 30p 1)
.control
set num_threads=1
option klu
set specwindow=hanning
save a b x1.mid
op
echo "v_a = $&v(a)"
ac dec 10 1meg 1g
let crossed = 1
if crossed
  tran 2p 4n 0 2p
  meas tran top max v(a) from=2n to=4n
  let drive = top/2
  if drive gt 0
    alter @vdrive[sin] = [ 0 $&drive 1g ]
    alter @vprobe[pulse] = [ 1 1 0 100p 100p 1 1 ]
    alterparam vdd = 3.3
    reset
    tran 1p 3n 1n 1p
  end
end
.endc
.end
