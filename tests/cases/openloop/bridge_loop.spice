* Stand-in for sil_loop_ring: the three-pole core and a full-wave rectifier of known gain for the bridge, with the ports of the real cell
.param bridge=1 common=0
.subckt sil_loop_ring vcc vss vcas tail inp inn ep en btail gtailp gtailn otail outp outn
Xcore vcc vss vcas tail inp inn corep coren sil_core_ring

* A sine of amplitude A on corep - coren gives bt - btail a 2f line of bridge*4A/(3 pi).
Bbridge bt btail V = bridge*abs(v(corep, coren))

* follower emitters, each carrying common*(bt - btail)
Bep ep vss V = v(corep) + common*v(bt, btail)
Ben en vss V = v(coren) + common*v(bt, btail)

* DC paths for the bench's tail sinks and output loads
Vbtail btail vss 0
Vgtailp gtailp vss 0
Vgtailn gtailn vss 0
Votail otail vss 0
Routp outp vss 1k
Routn outn vss 1k
.ends sil_loop_ring
