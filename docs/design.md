# Design notes

## The core

The VCO core is a single-stage differential ring. A cascode pair (Q1 to Q4) drives rppd loads, and emitter followers (Q5, Q6) feed the signal back to the pair's bases. The loop inverts at DC and oscillates where the poles add another 180 degrees. The cell `sil_core` holds the pair, the cascode, the loads, the followers with their collector resistors and the cascode bias bypass. The tail current, the follower tails and the bridge come later, so their nodes are ports, and the feedback connection is brought out as two pairs of ports (`ep`, `en` at the follower emitters and `inp`, `inn` at the pair's bases) so that a bench can close or open the loop.

| Port | Description |
|---|---|
| vcc | 3.3 V supply |
| vss | ground and substrate |
| vcas | cascode base bias, bypassed to vss inside the cell |
| tail | common emitter of the pair, fed by the tail mirror |
| inp, inn | bases of the pair |
| ep, en | follower emitters, fed by the follower tails and driving the bridge |

Every resistor is built from one unit rppd segment (w = 1 um, l = 1 um) and every capacitor from one unit MIM (4 um by 4 um), so that the layout tiles from drawn unit cells. From the kit's typical model parameters, a segment is 260 ohm per square over one square plus 35 ohm at each head, about 328 ohm, and a MIM unit is 1.5 fF/um2 over 16 um2 plus 0.04 fF/um along its 16 um edge, 24.6 fF. Each transistor is a unit npn13G2 with one emitter.

## First cut

The sizes come from hand equations. We wrote them for a free-running core of 7 to 10 GHz, which gives a doubled output of 14 to 20 GHz, inside the 12 mA budget.

**Currents.** We aim at 10 mA for the whole block to keep margin on the 12 mA limit. The core takes 4 mA: a 2 mA tail for the pair and 1 mA for each follower. That leaves about 6 mA for the bridge, the ladder, the mirror references and the converter.

**Pair size.** An npn13G2 peaks near 350 GHz fT at about 2.5 mA per emitter. We run the pair at 0.5 mA per emitter, four unit devices a side, to keep the drop across the emitter and base resistances small against VT, which would otherwise eat into the loop gain. The lower current density also slows the devices, which we want here.

**Load.** Three equal poles need a loop gain of more than 8 (18 dB). The low-frequency gain of the pair is

    A0 = (Itail / 2) * RL / VT

With two unit segments, RL = 657 ohm and A0 = 1 mA * 657 ohm / 25.9 mV = 25.4, or 28 dB, before the losses in the devices. Fully switched, the load node swings by Itail * RL = 1.31 V.

**Poles.** An unslowed core has its 180 degree point between 100 and 200 GHz, so MIM capacitance sets the poles:

| Node | Elements | Pole |
|---|---|---|
| load (lp, ln) | RL = 657 ohm, CL = 2 units = 49.3 fF to vcc | 1 / (2 pi RL CL) = 4.92 GHz |
| follower base (gp, gn) | RF = 3 units = 985 ohm from the load, CF = 1 unit = 24.6 fF to vss | 1 / (2 pi RF CF) = 6.56 GHz |
| follower emitter (ep, en) | CB = 6 units = 148 fF to vss, driven by the follower | gm / (2 pi CB) = 41.6 GHz at 1 mA |

These three poles alone reach 180 degrees at 22.6 GHz, with Q = 0.45. The simulated core (below) crosses at 10.4 GHz. The difference is the follower's output impedance. Driven from RF, the follower looks inductive above a few GHz, with L = (RF + rb) / (2 pi fT). For fT between 150 and 350 GHz this is 0.45 to 1.0 nH, which resonates with CB between 13 and 20 GHz and adds the missing phase. The sizer's small-signal model must include it. The follower current sets both gm and this inductance, so the follower tails are the natural tuning handle.

**Follower collector resistor.** Without it the follower's VCE is vcc - V(ep) = 3.3 V - 1.77 V = 1.53 V at rest, over the 1.5 V limit before any swing. One unit segment (328 ohm) drops 0.33 V at 1 mA and brings it to 1.20 V. The reference paper puts 50 ohm resistors there to drive its outputs ("A high speed SiGe VCO based on self injection locking scheme", section 2). We take our outputs at the bridge, so the resistor serves the VCE window instead.

**Cascode bias.** With the tail at V(ep) - VBE and the pair's collectors at vcas - VBE, vcas = 2.7 V splits the room between the pair and the cascode about evenly (0.87 V and 0.82 V). Eight unit MIMs (197 fF) bypass vcas to vss.

## Simulated core

One ngspice run of `benches/openloop.sp` at commit 5b063d8, on the schematic at tt and 27 C, with ideal tail sources (2 mA and 1 mA) and vcas = 2.7 V, gave the figures below. The loop is broken at the pair's bases and closed at DC through two 1 H inductors, and a second copy of the core loads the follower emitters as the closed loop does. A third copy runs as a closed ring for the free-running frequency.

    cd benches && SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 ngspice -b openloop.sp

| Figure | Value |
|---|---|
| Open-loop gain at 100 MHz | 25.1 dB |
| 180 degree frequency | 10.36 GHz |
| Loop gain at that frequency | 6.7 dB |
| Q from the phase slope | 0.73 |
| Free-running frequency of the closed ring | 10.02 GHz |
| Swing at the follower emitters | 385 mVppd |
| Load node, follower emitter, tail (DC) | 2.65 V, 1.77 V, 0.95 V |
| VCE of pair, cascode, follower (DC) | 0.87 V, 0.82 V, 1.20 V |

The same deck was also run on the netlist that `signoff run` extracts from the layout with parasitics "rc" (`build/signoff/sil_vco/netlists/sil_core.spice`, from `make views signoff` at commit c1753bd), with the deck's `.include` line pointed at that file. The wiring adds 115 fF over the cell.

| Figure | Schematic | Extracted |
|---|---|---|
| Open-loop gain at 100 MHz | 25.1 dB | 25.2 dB |
| 180 degree frequency | 10.36 GHz | 9.69 GHz |
| Loop gain at that frequency | 6.7 dB | 5.3 dB |
| Q from the phase slope | 0.73 | 0.66 |
| Free-running frequency | 10.02 GHz | 9.43 GHz |
| Swing at the follower emitters | 385 mVppd | 317 mVppd |

The deck's readings of the 180 degree frequency, the loop gain there, Q, the ring frequency and the ring swing were compared with hand figures on a stand-in core of a tanh limiter and three buffered RC poles, with equal and unequal poles (`tests/test_openloop.py`). The tests hold the frequency within 1%, Q within 2%, the ring frequency within 3% and the swing within 5% of the hand figures, the swing being the limiter's describing-function amplitude.

The bridge will load the follower emitters and pull the core down, as it did in the reference design (from 13 GHz to about 10 GHz, section 2 of the paper), so the core alone sits at the top of its range. The sizer re-sizes it once the bridge exists.

## Rules for parts still to come

**Tuning sense.** The output frequency rises with vctrl over the whole control range, at every corner. A curve that turns over can meet fout_low, fout_high and tuning_gap and still lock a PLL to the rail, because the loop's feedback turns positive past the peak. The tuning bench therefore prints the smallest signed step between neighbouring control points (`min_step_ghz`), and a project row holds it above zero at every corner.

**Crossings.** Besides the corners of the specification, the crossings run slow and cold, fast and hot, slow_hot and fast_cold at both 3.135 V and 3.465 V, and passives wcs against HBT bcs and the reverse. Each crossing runs the tuning bench and also the spectrum bench at vctrl 0, 0.6 and 1.2 V, since a lower supply lowers both the supply-derived bias and the headroom and so the top frequency and the swing.

## Layout

The layout of `sil_core` is 92.7 um by 23.0 um (2136 um2), mirror-symmetric about the vertical axis. The leaf cell `core_half` holds the p side, and the top cell places it twice, the second copy flipped, and joins tail, vcas, vcc and vss across the axis. The transistors sit in one row with the pair's four units next to the axis, then the cascode, a block of resistor segments and the follower. The MIM units lie in a row above (the follower emitter and load capacitors) and a row below (the vcas bypass and the follower base capacitor), with the bottom plates joined on Metal5 and the top plates on TopMetal1. A ptap1 under each transistor ties the substrate to vss.

Every wire and via array that carries DC is sized for the kit's maximum current densities (SG13G2 process specification, section 2.15: 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 0.4 mA a via) at tuning currents of up to 1.5 mA a side in the pair and 1.5 mA a follower, with at least 20% to spare. The rppd unit is the exception. At 1 um wide it is rated for 1.2 mA (section 2.8), which the loads and collector resistors meet at the 1 mA design point but not at 1.5 mA, so a tuning range that runs a side above 1.2 mA needs two segments in parallel or a wider unit. The contact bars inside the kit's device cells carry the full branch current and are left as the PCells draw them.

Each unit device is written from the kit's PCell by `layout/devices.py` into `build/devices/`, read into Magic read-only by `layout/assemble.tcl`, and the GDS goes through `layout/add_extblock.py`, which adds EXTBlock over any rppd body that lacks it. The pair is mirrored but not interleaved, so a gradient across the row shows up as pair offset. That is left for the mismatch runs to judge.

## CI time

One run of `.ci/run` on a clean clone at commit 7d8e5b9, with an empty HOME, took 29 s in all on this machine's 8 cores, of which `signoff run` took 6 s (drc 5 s, lvs and pex 1 s each). The same run held to two cores with `taskset -c 0,1` took 32 s, with 8 s in `signoff run`. The tests take most of the rest, about 23 s, much of it in KLayout's start-up.
