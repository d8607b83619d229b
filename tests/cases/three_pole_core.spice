* Stand-in for sil_core_ring: an inverting limiter and three buffered RC poles, with the ports of the real cell
.param gain=16 pole1=5e9 pole2=5e9 pole3=5e9
.subckt sil_core_ring vcc vss vcas tail inp inn ep en
Bdrive a1 vss V = -0.2*tanh(gain*v(inp,inn)/0.2)
R1 a1 lp 1k
Clp lp vss {1/(6.283185307*1k*pole1)}
E2 a2 vss lp vss 1
R2 a2 b2 1k
C2 b2 vss {1/(6.283185307*1k*pole2)}
E3 a3 vss b2 vss 1
R3 a3 b3 1k
C3 b3 vss {1/(6.283185307*1k*pole3)}
Vlevel mid vss 1.8
Ep ep mid b3 vss 0.5
En en mid b3 vss -0.5
Vtail tail vss 0
Rcas vcas vss 1meg
* nodes the bench reads; lp is the first pole, where the ring is started
Rcp cp vss 1k
Rcn cn vss 1k
Rln ln vss 1k
Rfcp fcp vss 1k
.ends sil_core_ring
