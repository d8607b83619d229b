* two-device stand-in of sil_core_ring for the VCE lines of the output-path study
.subckt sil_core_ring vcc vss vcas tail inp inn ep en
XQ1 cp inp tail vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ5 fcp gp ep vss npn13G2 Nx=1 le=0.9u we=0.07u
XR1 vcc cp vss rppd w=1u l=1u
.ends sil_core_ring
