* one-device stand-in of sil_loop_ring for the VCE lines of the output-path study
.subckt sil_loop_ring vcc vss vcas tail inp inn ep en btail gtailp gtailn otail outp outn
Xcore vcc vss vcas tail inp inn ep en sil_core_ring
XQO1A outp gcp otail vss npn13G2 Nx=1 le=0.9u we=0.07u
.ends sil_loop_ring
