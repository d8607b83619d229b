* sil_core_ring: written by gradient-sizer from sizes/sil_vco_ring.tcl
.subckt sil_core_ring vcc vss vcas tail inp inn ep en

* differential pair, 4 unit devices a side
XQ1A cp inp tail vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ1B cp inp tail vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ1C cp inp tail vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ1D cp inp tail vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2A cn inn tail vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2B cn inn tail vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2C cn inn tail vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2D cn inn tail vss npn13G2 Nx=1 le=0.9u we=0.07u

* cascode
XQ3 lp vcas cp vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ4 ln vcas cn vss npn13G2 Nx=1 le=0.9u we=0.07u

* loads, 2 unit segments a side
XRL1A vcc lp1 vss rppd w=1u l=1u
XRL1B lp1 lp vss rppd w=1u l=1u
XRL2A vcc ln1 vss rppd w=1u l=1u
XRL2B ln1 ln vss rppd w=1u l=1u
XCL1A lp vcc cap_cmim w=4u l=4u
XCL1B lp vcc cap_cmim w=4u l=4u
XCL2A ln vcc cap_cmim w=4u l=4u
XCL2B ln vcc cap_cmim w=4u l=4u

* follower base low-pass, 4 unit segments a side
XRF1A lp gp1 vss rppd w=1u l=1u
XRF1B gp1 gp2 vss rppd w=1u l=1u
XRF1C gp2 gp3 vss rppd w=1u l=1u
XRF1D gp3 gp vss rppd w=1u l=1u
XRF2A ln gn1 vss rppd w=1u l=1u
XRF2B gn1 gn2 vss rppd w=1u l=1u
XRF2C gn2 gn3 vss rppd w=1u l=1u
XRF2D gn3 gn vss rppd w=1u l=1u
XCF1 gp vss cap_cmim w=4u l=4u
XCF2 gn vss cap_cmim w=4u l=4u

* emitter followers with collector resistors
XQ5 fcp gp ep vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ6 fcn gn en vss npn13G2 Nx=1 le=0.9u we=0.07u
XRC1A vcc fcp1 vss rppd w=1u l=1u
XRC1B fcp1 fcp vss rppd w=1u l=1u
XRC2A vcc fcn1 vss rppd w=1u l=1u
XRC2B fcn1 fcn vss rppd w=1u l=1u

* follower collector bypass, 4 units a side
XCC1A fcp vcc cap_cmim w=4u l=4u
XCC1B fcp vcc cap_cmim w=4u l=4u
XCC1C fcp vcc cap_cmim w=4u l=4u
XCC1D fcp vcc cap_cmim w=4u l=4u
XCC2A fcn vcc cap_cmim w=4u l=4u
XCC2B fcn vcc cap_cmim w=4u l=4u
XCC2C fcn vcc cap_cmim w=4u l=4u
XCC2D fcn vcc cap_cmim w=4u l=4u

* follower emitter capacitance, 10 units a side
XCB1A ep vss cap_cmim w=4u l=4u
XCB1B ep vss cap_cmim w=4u l=4u
XCB1C ep vss cap_cmim w=4u l=4u
XCB1D ep vss cap_cmim w=4u l=4u
XCB1E ep vss cap_cmim w=4u l=4u
XCB1F ep vss cap_cmim w=4u l=4u
XCB1G ep vss cap_cmim w=4u l=4u
XCB1H ep vss cap_cmim w=4u l=4u
XCB1I ep vss cap_cmim w=4u l=4u
XCB1J ep vss cap_cmim w=4u l=4u
XCB2A en vss cap_cmim w=4u l=4u
XCB2B en vss cap_cmim w=4u l=4u
XCB2C en vss cap_cmim w=4u l=4u
XCB2D en vss cap_cmim w=4u l=4u
XCB2E en vss cap_cmim w=4u l=4u
XCB2F en vss cap_cmim w=4u l=4u
XCB2G en vss cap_cmim w=4u l=4u
XCB2H en vss cap_cmim w=4u l=4u
XCB2I en vss cap_cmim w=4u l=4u
XCB2J en vss cap_cmim w=4u l=4u

* cascode bias bypass, 8 units
XCVA vcas vss cap_cmim w=4u l=4u
XCVB vcas vss cap_cmim w=4u l=4u
XCVC vcas vss cap_cmim w=4u l=4u
XCVD vcas vss cap_cmim w=4u l=4u
XCVE vcas vss cap_cmim w=4u l=4u
XCVF vcas vss cap_cmim w=4u l=4u
XCVG vcas vss cap_cmim w=4u l=4u
XCVH vcas vss cap_cmim w=4u l=4u
.ends sil_core_ring
