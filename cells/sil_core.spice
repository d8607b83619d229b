* sil_core: written by gradient-sizer from sizes/sil_vco.tcl
.subckt sil_core vcc vss vtc lp ln bp bn tailp tailn ep en

* emitter-coupled pair, 2 unit devices a side
XQ1A lp bp e1 vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ1B lp bp e1 vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2A ln bn e2 vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2B ln bn e2 vss npn13G2 Nx=1 le=0.9u we=0.07u

* timing tail cascodes, 2 unit devices a side
XQT1A e1 vtc tailp vss npn13G2 Nx=1 le=0.9u we=0.07u
XQT1B e1 vtc tailp vss npn13G2 Nx=1 le=0.9u we=0.07u
XQT2A e2 vtc tailn vss npn13G2 Nx=1 le=0.9u we=0.07u
XQT2B e2 vtc tailn vss npn13G2 Nx=1 le=0.9u we=0.07u

* timing capacitor between the emitters
XCT e1 e2 cap_cmim w=4.75u l=4.75u

* common load feed, 2 unit segments in parallel
XRKA vcc lc vss rppd w=1u l=1u
XRKB vcc lc vss rppd w=1u l=1u

* common load feed bypass, 8 units
XCKA lc vcc cap_cmim w=4u l=4u
XCKB lc vcc cap_cmim w=4u l=4u
XCKC lc vcc cap_cmim w=4u l=4u
XCKD lc vcc cap_cmim w=4u l=4u
XCKE lc vcc cap_cmim w=4u l=4u
XCKF lc vcc cap_cmim w=4u l=4u
XCKG lc vcc cap_cmim w=4u l=4u
XCKH lc vcc cap_cmim w=4u l=4u

* loads above the follower taps, 2 unit segments a side
XRL1A lc tp1 vss rppd w=1u l=1u
XRL1B tp1 tp vss rppd w=1u l=1u
XRL2A lc tn1 vss rppd w=1u l=1u
XRL2B tn1 tn vss rppd w=1u l=1u

* loads below the follower taps, 2 unit segments a side
XRM1A tp lp1 vss rppd w=1u l=1u
XRM1B lp1 lp vss rppd w=1u l=1u
XRM2A tn ln1 vss rppd w=1u l=1u
XRM2B ln1 ln vss rppd w=1u l=1u

* clamp diodes from vcc, 1 unit devices a side
XQD1 vcc vcc kp vss npn13G2 Nx=1 le=0.9u we=0.07u
XQD2 vcc vcc kn vss npn13G2 Nx=1 le=0.9u we=0.07u

* clamp resistors, 3 unit segments in parallel a side
XRD1A kp lp vss rppd w=1u l=1u
XRD1B kp lp vss rppd w=1u l=1u
XRD1C kp lp vss rppd w=1u l=1u
XRD2A kn ln vss rppd w=1u l=1u
XRD2B kn ln vss rppd w=1u l=1u
XRD2C kn ln vss rppd w=1u l=1u

* output followers from the taps, 1 unit devices a side
XQ5 lc tp ep vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ6 lc tn en vss npn13G2 Nx=1 le=0.9u we=0.07u
.ends sil_core
