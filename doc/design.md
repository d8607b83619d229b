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

The sizes come from hand equations, which the sizer (`bin/gradient-sizer size`, rules in `lib/gsizer/firstcut.tcl`) evaluates from the target. They are written for a free-running core at the top of its band, half the target's highest output frequency (10 GHz for 14 to 20 GHz), because the bridge will pull it down. The default target gives exactly the drawn core.

**Currents.** The target splits its current into branches (core 4.0 mA, bridge and ladder 1.0 mA, gain stage 1.5 mA, output stage 3.5 mA, mirror references 1.0 mA), and a target whose branches need more than its current limit is refused. The pair's tail takes half the core branch (2 mA) and each follower a quarter (1 mA).

**Pair size.** An npn13G2 peaks near 350 GHz fT at about 2.5 mA per emitter. We run the pair at 0.5 mA per emitter when one side takes the whole tail, four unit devices a side, to keep the drop across the emitter and base resistances small against VT, which would otherwise eat into the loop gain. The lower current density also slows the devices, which we want here. The cascode and the follower get one unit for every 2.5 mA they carry, so one each.

**Load.** Three equal poles need a loop gain of more than 8 (18 dB), and we ask three times that of the pair alone. The low-frequency gain of the pair is

    A0 = (Itail / 2) * RL / VT

so the load is the smallest whole number of segments with A0 of at least 24. With two unit segments, RL = 657 ohm and A0 = 1 mA * 657 ohm / 25.9 mV = 25.4, or 28 dB, before the losses in the devices. Fully switched, the load node swings by Itail * RL = 1.31 V.

**Poles.** An unslowed core has its 180 degree point between 100 and 200 GHz, so MIM capacitance sets the poles. The load pole is placed at half the top core frequency, the follower base pole at two thirds of it with one MIM unit, and the follower emitter pole at four times it. Each count is rounded to the nearest whole unit, and a pole that would take less than half a unit is refused, because the drawn units cannot set it.

| Node | Elements | Pole |
|---|---|---|
| load (lp, ln) | RL = 657 ohm, CL = 2 units = 49.3 fF to vcc | 1 / (2 pi RL CL) = 4.92 GHz |
| follower base (gp, gn) | RF = 3 units = 985 ohm from the load, CF = 1 unit = 24.6 fF to vss | 1 / (2 pi RF CF) = 6.56 GHz |
| follower emitter (ep, en) | CB = 6 units = 148 fF to vss, driven by the follower | gm / (2 pi CB) = 41.6 GHz at 1 mA |

These three poles alone reach 180 degrees at 22.6 GHz, with Q = 0.45. The simulated core (below) crosses at 10.4 GHz. The difference is the follower's output impedance. Driven from RF, the follower looks inductive above a few GHz, with L = (RF + rb) / (2 pi fT). For fT between 150 and 350 GHz this is 0.45 to 1.0 nH, which resonates with CB between 13 and 20 GHz and adds the missing phase. The sizer's small-signal model (below) carries the whole hybrid-pi of each device, so it includes this.

**Follower collector resistor.** Without it the follower's VCE is vcc - V(ep) = 3.3 V - 1.77 V = 1.53 V at rest, over the 1.5 V limit before any swing. The first cut takes enough whole segments to bring it to 1.25 V or below. One unit segment (328 ohm) drops 0.33 V at 1 mA and brings it to 1.20 V. The reference paper puts 50 ohm resistors there to drive its outputs ("A high speed SiGe VCO based on self injection locking scheme", section 2). We take our outputs at the bridge, so the resistor serves the VCE window instead.

**Cascode bias.** With the tail at V(ep) - VBE and the pair's collectors at vcas - VBE, vcas is set to split the room between the pair and the cascode evenly and rounded to 0.1 V. That gives 2.7 V (0.87 V and 0.82 V), which the bench takes as vdd - 0.6 V until the bias network exists. The bypass is sized so that its reactance at the lowest core frequency (7 GHz) is at most a fifth of the load, which takes eight unit MIMs (197 fF) to vss.

**Tuning and tails.** Until the converter exists, the first cut assumes that the followers tune, over the square of the band's ratio (0.70 to 1.43 mA for 14 to 20 GHz), on the idea that the frequency goes with the square root of the follower current. The sizer's own model does not bear this out. It puts the 180 degree point at 10.20 GHz at 0.70 mA and 11.07 GHz at 1.43 mA, so the followers alone will not tune the band, and the tuning design is left to the bias issue. The tails are still bench-fed, so the first cut gives each tail device the degeneration drop that keeps its peak VCE 0.1 V under the limit, with at least 0.2 V. That is 0.20 V for the pair's tail and 0.70 V for the follower tails, whose emitters reach about 2.06 V at 3.465 V and 85 C.

## The sizer

`bin/gradient-sizer size` reads the target, applies the first cut, characterises the unit devices in ngspice, predicts the open loop, checks every device's VCE window and writes `sizes/sil_vco.tcl`. `bin/gradient-sizer views` writes `build/views/sil_core.spice`, the sign-off bench `build/views/benches/openloop.sp` and a probe for standalone runs `build/views/openloop.sp` from the sizes file, with no simulation. The committed `cells/sil_core.spice` and `benches/openloop.sp` are held equal to them by `[[rebuilt]]`. The sizes file has one entry a device, each with its unit cell and count, and the bench bias as SPICE text, so the views are copied from it and never rounded.

The unit devices are characterised in one ngspice run a temperature (`build/runs/size/kit`), at each device's own current. For the npn13G2 it reads the VBIC operating point (gm, gpi, gmu, gx, go, cbe, cbc, cbcx, cbep, cbcp and VBE), and adds the extrinsic rbx, re and rcx and the overlap capacitances cbeo and cbco from the kit's model card, which the operating point leaves out. Note that ngspice's VBIC go is dIc/dVbc, so the output conductance is minus go. The rppd and MIM units are measured at each temperature. On one unit device at 0.25 mA and VCE 0.9 V, the y-parameters of this hybrid-pi at 10 GHz came within 0.5% of ngspice's ac analysis for y12 and y22, within 0.1% in the magnitude of y21 with 0.5 degrees less phase, and 7% low in the susceptance of y11. That comparison was a scratch run and is not committed.

The model is the differential half circuit, with the tail, vcas and vcc at ac ground, and the next stage's pair and cascode loading the follower emitter as in the closed ring. The loop is broken at the pair's base and read at the follower emitter, and Q = (w0/2)|dphi/dw| is taken at the 180 degree point. The ring's amplitude comes from the describing function of a tanh pair at the loop gain there, and each device's ac VCE is scaled to it. The VCE window is checked at both supply ends (3.135 and 3.465 V), both temperature ends (-40 and 85 C) and both vctrl ends, from 0.4 V (where the kit's model card is measured from) to the target's limit, and every device that leaves it is named. Einj/E and the lock margin are reported as not available until the bridge exists. The sizer always writes its outputs, and only `-require-lock` makes it exit non-zero on a margin that is below 1 or unknown.

The default target, from `make size` at commit 1918cd4, against the sizer's probe on the schematic at tt (`make study` at commit fe9252c, which sizes the same target again):

| Figure | Predicted | Simulated |
|---|---|---|
| Open-loop gain at 100 MHz | 25.09 dB | 25.08 dB |
| 180 degree frequency | 10.67 GHz | 10.36 GHz |
| Loop gain there | 6.41 dB | 6.71 dB |
| Q | 0.713 | 0.726 |
| Ring swing at the follower emitters | 254 mVppd | 385 mVppd |
| VCE of pair, cascode, follower (DC) | 0.871, 0.824, 1.203 V | 0.870, 0.825, 1.202 V |
| Follower peak VCE in the ring | 1.470 V | 1.524 V |

The ring swing is read a third low. The simulated ring is close to a sine (2.2% distortion in ngspice's `fourier`, 379 mVppd of fundamental), so the gap is in the amplitude itself, which the tanh pair alone does not capture. The follower's peak VCE is read low with it. The window check names the followers at -40 C and vctrl 0 V, at 1.60 V, and the simulated ring already peaks at 1.524 V at tt. This is review finding O1: the follower's collector resistor swings 0.69 Vpp with the emitter capacitor's current and adds it to the peak.

## Simulated core

The open-loop bench `benches/openloop.sp` breaks the loop at the pair's bases and closes it at DC through two 1 H inductors, and a second copy of the core loads the follower emitters as the closed loop does. A third copy runs as a closed ring for the free-running frequency. The ring starts from its symmetric operating point and is kicked by 12 fC into one load node, because an asymmetric start would leave the two halves at different self-heating temperatures. It runs 4 ns, and the ring figures are printed only when the swing of the last 2 ns is within 2% of the nanosecond before. The tail currents (2 mA and 1 mA) and vcas (vdd - 0.6 V) are ideal bench sources. The bench runs with KLU, which cut the transient on the extracted core from 31 s to 6 s with the same figures to three digits. `signoff run` runs it at every corner on the extracted netlist, and `.ci/run` prints its figures. The sizer's probe runs it alone on the schematic:

    make views && cd build/views && SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 ngspice -b openloop.sp

From `bash .ci/run` on a clean clone at commit fe9252c (extracted, parasitics "rc", 115 fF of wiring over the cell) and `make study` at the same commit (schematic, tt):

| Figure | tt schematic | tt extracted | slow_hot extracted | fast_cold extracted |
|---|---|---|---|---|
| Open-loop gain at 100 MHz | 25.08 dB | 25.19 dB | 24.15 dB | 26.77 dB |
| 180 degree frequency | 10.36 GHz | 9.69 GHz | 7.91 GHz | 12.28 GHz |
| Loop gain there | 6.71 dB | 5.29 dB | 4.62 dB | 6.19 dB |
| Q | 0.726 | 0.665 | 0.677 | 0.644 |
| Free-running frequency | 10.02 GHz | 9.44 GHz | 7.70 GHz | 11.98 GHz |
| Swing at the follower emitters | 385 mVppd | 316 mVppd | 345 mVppd | 278 mVppd |
| Follower peak VCE | 1.524 V | 1.500 V | 1.512 V | 1.495 V |

The deck's readings of the 180 degree frequency, the loop gain there, Q, the ring frequency and the ring swing are held against hand figures on a stand-in core of a tanh limiter and three buffered RC poles, with equal and unequal poles in both orders (`tests/test_openloop.py`). The tests hold the frequency within 1%, Q within 2%, the ring frequency within 3% and the swing within 5% of the hand figures, the swing being the limiter's describing-function amplitude. A ring whose loop gain is too low prints no ring figures.

The bridge will load the follower emitters and pull the core down, as it did in the reference design (from 13 GHz to about 10 GHz, section 2 of the paper), so the core alone sits at the top of its range. The sizer re-sizes it once the bridge exists.

## Rules for parts still to come

**Tuning sense.** The output frequency rises with vctrl over the whole control range, at every corner. A curve that turns over can meet fout_low, fout_high and tuning_gap and still lock a PLL to the rail, because the loop's feedback turns positive past the peak. The tuning bench therefore prints the smallest signed step between neighbouring control points (`min_step_ghz`), and a project row holds it above zero at every corner.

**Crossings.** Besides the corners of the specification, the crossings run slow and cold, fast and hot, slow_hot and fast_cold at both 3.135 V and 3.465 V, and passives wcs against HBT bcs and the reverse. Each crossing runs the tuning bench and also the spectrum bench at vctrl 0, 0.6 and 1.2 V, since a lower supply lowers both the supply-derived bias and the headroom and so the top frequency and the swing.

## Layout

The layout of `sil_core` is 92.7 um by 23.0 um (2136 um2), mirror-symmetric about the vertical axis. The leaf cell `core_half` holds the p side, and the top cell places it twice, the second copy flipped, and joins tail, vcas, vcc and vss across the axis. The transistors sit in one row with the pair's four units next to the axis, then the cascode, a block of resistor segments and the follower. The MIM units lie in a row above (the follower emitter and load capacitors) and a row below (the vcas bypass and the follower base capacitor), with the bottom plates joined on Metal5 and the top plates on TopMetal1. A ptap1 under each transistor ties the substrate to vss.

Every wire and via array that carries DC is sized for the kit's maximum current densities (SG13G2 process specification, section 2.15: 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 0.4 mA a via) at tuning currents of up to 1.5 mA a side in the pair and 1.5 mA a follower, with at least 20% to spare. The rppd unit is the exception. At 1 um wide it is rated for 1.2 mA (section 2.8), which the loads and collector resistors meet at the 1 mA design point but not at 1.5 mA, so a tuning range that runs a side above 1.2 mA needs two segments in parallel or a wider unit. The contact bars inside the kit's device cells carry the full branch current and are left as the PCells draw them.

Each unit device is written from the kit's PCell by `layout/devices.py` into `build/devices/`, read into Magic read-only by `layout/assemble.tcl`, and the GDS goes through `layout/add_extblock.py`, which adds EXTBlock over any rppd body that lacks it. The pair is mirrored but not interleaved, so a gradient across the row shows up as pair offset. That is left for the mismatch runs to judge.

## CI time

One run of `.ci/run` on a clean clone at commit fe9252c, with an empty HOME and held to two cores with `taskset -c 0,1`, took 119 s, of which `signoff run` took 17 s (drc 8 s, the open-loop bench at three corners 16 s, running beside drc). The same run on all 8 cores at commit 0de1460 took 115 s, with 9 s in `signoff run`. Both ran beside a `make study` on other cores. The tests take most of the rest, about 90 s, of which the sizer's command-line tests take about 55 s, because they run four full first cuts of about 14 s each. One run of the open-loop bench takes 4 to 8 CPU-s a corner on the extracted core, against the plan's budget of 30 s.
