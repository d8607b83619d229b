* stand-in without any npn13G2
.subckt sil_loop_ring vcc vss vcas tail inp inn ep en btail gtailp gtailn otail outp outn
XR1 vcc outp vss rppd w=1u l=1u
.ends sil_loop_ring
