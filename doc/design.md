# Design notes

## The multivibrator core

The block's core is an emitter-coupled multivibrator. Its pair (Q1, Q2) steers the current of two timing tails from one side to the other, and the timing capacitor CT between the pair's emitters is charged by one tail while the other discharges it. The period is therefore set by the tail current slewing CT over the load swing, plus a delay in the devices, and the core tunes with its current. The pair's collectors (lp, ln) drive the opposite bases directly, with no followers or cascode inside the loop. Compared with the first multivibrator of the tuning study ("Tuning range and output bandwidth: scratch studies", section The same devices as an emitter-coupled multivibrator), this puts the timing nodes about one VBE higher, which leaves room for a cascode on each timing tail.

The cell `sil_core` holds the core, and `sil_loop` holds it with the bridge, ladder and output path (section The output path). Both are sized in `sizes/sil_vco.tcl` from the default target `targets/sil_vco.tcl`, which has `core multivibrator`, and both exist on the schematic only until they are drawn. The ring that was the block's core keeps its cells under new names (section The ring core).

| Device | Connection | Size |
|---|---|---|
| Q1, Q2 | pair, collectors lp, ln, bases bp, bn, emitters e1, e2 | 2 unit devices a side |
| QT1, QT2 | timing tail cascodes, collectors e1, e2, base vtc, emitters tailp, tailn | 2 unit devices a side |
| CT | timing capacitor between e1 and e2 | one MIM, 4.75 um square (33.8 fF by its area) |
| RK | common load feed from vcc to lc | 2 wide segments in parallel (2 um by 2.25 um, section Rated resistor currents) |
| CK | feed bypass from lc to vcc | 8 MIM units |
| RL1, RL2 | loads from lc to lp, ln | 4 unit segments in series a side |
| QD1, QD2 | clamp diodes, diode-connected from vcc to kp, kn | 1 unit device a side |
| RD1, RD2 | clamp resistors from kp, kn to lp, ln | 3 unit segments in parallel a side |
| Q5, Q6 | output followers, bases lp, ln, collectors fcp, fcn, emitters ep, en | 1 unit device a side |
| RC1, RC2 | follower collector resistors from lc to fcp, fcn | 2 unit segments in series a side |
| CC1, CC2 | follower collector bypass from fcp, fcn to vcc | 4 MIM units a side |

Both cores are built from the same unit devices. Every resistor is made of unit rppd segments (w = 1 um, l = 1 um) and every capacitor of unit MIMs (4 um by 4 um), except CT, which has its own size, so that the layout tiles from drawn unit cells. From the kit's typical model parameters, a segment is 260 ohm per square over one square plus 35 ohm at each head, about 328 ohm, and a MIM unit is 1.5 fF/um2 over 16 um2 plus 0.04 fF/um along its 16 um edge, 24.6 fF. Each transistor is a unit npn13G2 with one emitter.

The tails are still fed by the benches, so their nodes are ports. The loop is closed outside the cell, because the tune bench ties bp to ln and bn to lp on its instance, and `sil_loop` brings out all four nodes so that an open-loop probe can break the loop there later.

| Port | Description |
|---|---|
| vcc | 3.3 V supply |
| vss | ground and substrate |
| vtc | base of the timing tail cascodes, vcc - 1.6 V from the bench until the bias network exists |
| lp, ln | collectors of the pair |
| bp, bn | bases of the pair, tied to ln and lp by the bench |
| tailp, tailn | emitters of the timing tail cascodes, fed by the timing tails |
| ep, en | follower emitters, fed by the follower tails and driving the bridge |

The ports of `sil_loop` are those of `sil_core` with vcas after vtc, followed by the output path's tails and outputs (section The output path).

### What sets the swing

When Q1 is on, it carries the current of both tails (2 I). Its collector falls until the clamp from vcc holds it at VBE(clamp) + Iclamp RD under vcc. The loads' top is not vcc but the common node lc, one drop (2 I + 2 Ifollow) RK under vcc, and the off side sits there. The followers' collectors are fed from lc through RC1 and RC2, so their current is part of that drop. The swing at the collectors is then

    dV = VBE(clamp) + Iclamp RD - (2 I + 2 Ifollow) RK

and the core's period is

    T = 4 Ct dV / I + device delay

The swing shrinks as the timing current grows, so T falls faster than 1/I. At tt the timing current's range of 1.82 to 1 gives a doubled band of 2.09 to 1 (section First cut of the multivibrator). Without the clamp the swing would be 2 I RL, with RL the whole load of a side, and f = 1 / (8 RL Ct) would not follow the current at all. The first cut therefore makes the loads pull past the clamp even at the bottom current (2 I RL at least VBE(clamp) there), so the clamp holds the low level over the whole range.

At 85 C VBE is lower and RK higher, so dV is smaller and slow_hot runs faster than tt at the bottom of the band (12.69 against 11.03 GHz predicted). An RC-timed core does the reverse. The off device of the pair peaks at VCE = dV + VBE, so dV is kept under the 1.40 V aim less a cold VBE, 1.40 - 0.95 = 0.45 V.

The followers take their bases from the whole load swing at lp and ln. Until this step they sat on a tap halfway down the loads, which halved the drive of the bridge (199 to 391 mVppd at ep - en, section The multivibrator's loop on the schematic). With the bases on the loads the follower's VCE reaches dV + VBE less its collector resistor's drop. With one segment (0.23 V) it peaked at 1.41 V in the sizer's window (fast_cold, 3.135 V), so RC1 and RC2 are two segments, which put the collector 0.46 V under lc at 0.7 mA. Its base-collector junction is then forward by up to that much at the top of the swing, and its VCE runs 0.32 to 1.27 V. Note that the load nodes' capacitance moves the band's top strongly. In a scratch run of the sizer's fit deck at fast_cold and 0.6 mA a tail, adding 7.5 fF to each of lp and ln raised the doubled rate from 17.7 to 21.7 GHz, and 15 fF to 27.8 GHz, because the load then no longer completes its swing in a half period. The wiring estimate of these nodes (section Lumped wiring estimate) therefore decides the top as much as the timing current does, and the drawn loop must be held to it.

## The output path

`sil_loop` holds the multivibrator's own output path after its core: the four-diode bridge and the ladder, a cascoded gain stage, a second gain stage, a pair of followers and the output stage. It was sized with the multivibrator's swing at the follower emitters (600 to 990 mVppd at ep - en over the corners and vctrl), at the band's top, with 10 fF of wiring on every node the path added. `sil_loop_ring` keeps the first path (bridge, ladder, one gain stage and a two-unit output stage), described in sections Output path on the schematic and Output path after extraction. Each loop's ports are those of its core followed by the path's tails and outputs.

| Port | Description |
|---|---|
| vcas | base of the gain stage's cascodes, vcc - 0.6 V from the bench until the bias network exists |
| btail | bottom node of the bridge, fed by the bridge's tail |
| gtailp, gtailn | the gain stage's emitters, each fed by its own tail |
| stailp, stailn | the second stage's emitters, each fed by its own tail |
| ftailp, ftailn | the followers' emitters, each fed by its own tail, driving the output stage |
| otail | common emitter of the output stage |
| outp, outn | doubled outputs, open collectors with on-chip rppd loads |

| Device | Connection | Size |
|---|---|---|
| CX1, CX2 | bridge input coupling, ep, en to xp, xn | 16 MIM units a side |
| RX1, RX2 | bridge input bias from bm | 10 unit segments a side |
| QB1 to QB4 | bridge diodes, bt to xp, xn and xp, xn to btail | 1 unit device each |
| RT | bridge top feed from vcc to bt | 11 unit segments (0.25 mA) |
| RA1 to RA4, QL1 to QL4 | ladder, two arms from bt to btail with bm at their middle | 16 segments a resistor, 1 unit a diode |
| CG1, CG2, RB1, RB2 | gain stage coupling from bt, btail, and base bias from bm | 24 MIM units, 10 segments a side |
| QG1, QG2 | gain stage, collectors gxp, gxn | 1 unit device a side, 0.9 mA a side |
| QC1, QC2 | cascodes, base vcas, collectors gcp, gcn | 1 unit device a side |
| RE, CE | emitter degeneration and its bypass | 2 segments, 10 MIM units |
| RG1, RG2 | gain stage loads from vcc | 2 segments a side (654 ohm) |
| QS1, QS2 | second stage, bases gcp, gcn, collectors scp, scn | 1 unit device a side, 0.6 mA a side |
| RSE, CSE | emitter degeneration and its bypass | 2 segments, 10 MIM units |
| RSF | common feed of the second stage's loads, vcc to sc | 2 segments in parallel |
| RS1, RS2 | second stage loads from sc | 2 strings of 4 segments a side (654 ohm) |
| QF1, QF2 | followers, bases scp, scn, emitters ftailp, ftailn | 1 unit device a side, 0.5 mA each |
| RF | followers' collector feed, vcc to fc | 2 wide segments in series |
| QO1, QO2 | output stage, bases ftailp, ftailn | 4 unit devices a side, 3.3 mA |
| CN1, CN2 | neutralisation, outp to ftailn and outn to ftailp | 2 MIM units a side |
| RO1, RO2 | output loads from vcc | 2 strings of 4 segments a side (654 ohm) |

The chain from the gain stage's collectors to the outputs is DC-coupled. The gain stage needs its cascode because its bases sit at the bridge's common mode, about 1.75 V, so its emitters are near 0.85 V and a collector near vcc would see about 2.2 V. The cascode from vcas splits that, and in the sizer's window QG1 and QG2 see 0.90 to 1.15 V and the cascodes 0.67 to 1.26 V. The second stage's common feed lowers both of its collectors by 0.2 V without touching its differential gain, which keeps the followers' bases, and so the output stage's emitters, low enough for the output devices to stay at 1.26 V of VCE or less. The followers isolate the second stage's collectors from the output stage's input, four units at about 0.4 mA each, and their collector feed keeps their own VCE under 1.2 V while the second stage's collectors swing by up to 0.8 V a side at the bottom of the band. The output loads are 654 ohm a side, so 50 ohm sets the output's swing, and they are two strings so that each carries 0.83 mA.

At the bottom of the band the chain has far more gain than it needs and limits. The second stage and the followers then saturate softly on their large swings (VCE down to 0.20 and 0.27 V in the sizer's window), which does not disturb the output (354 mVppd or more at vctrl 0). At the top they stay in their forward region.

**What the first path lacked.** The ring's path, driven by this core, carried 39 mVppd at slow_hot and vctrl 1.2 V at commit d6fbd16 (95 at vctrl 0, 86 and 225 mVppd at tt and fast_cold at vctrl 1.2 V), in scratch runs of the tune bench cut to the vctrl ends. Scratch runs of the loop with probes on each stage (not committed, at fixed timing currents, and with the followers on the loads carrying 7.5 fF more on each load node than the estimate below) showed where it went at that point. The bridge gave 12 mVpp of doubled tone from 202 mVpp at ep - en, about 6% where a hard rectifier gives 42%, the single gain stage gained 2.6, and the output stage lost a little. Taking the followers from the loads instead of the taps raised the bridge's drive by 30 to 40%. More bridge current did not help, because the bridge's inputs then load the followers and the drive falls. Two gain stages of about 2.5 and 3.6 at the top, followers between the second stage and the output stage (0.5 against 0.3 mA took the slow_hot top from 172 to 201 mVppd), less core follower current (0.7 against 1.0 mA leaves more of the swing) and neutralisation (10 to 20%) closed the gap.

The bridge, ladder, first gain stage and output stage below are those of `sil_loop_ring`, and the bridge and ladder work the same way in `sil_loop`.

**Bridge.** Each follower emitter is coupled through a MIM (CX1, CX2, 16 units) to a bridge input (xp, xn), which is biased from the ladder's midpoint through an rppd (RX1, RX2, 10 segments). The top diodes (QB1, QB2) join at bt, one VBE above the lower input, and the bottom diodes (QB3, QB4) at btail, one VBE below the higher input, so bt and btail carry the full-wave rectified core in antiphase. In `sil_loop_ring` each diode is two unit devices, diode-connected, RT (20 segments) feeds bt from vcc and the bridge's tail takes 0.14 mA out of btail. In `sil_loop` each diode is one unit device and the bridge takes 0.25 mA through 11 segments. We couple the inputs because each input then centres itself on the bridge's own threshold, so the core's offset (its pair's VBE mismatch and its load mismatch) never reaches the rectifier. With the bridge tied straight to the follower emitters, a 1 mV offset at the ring's pair input read -30 dBc of half-rate tone at the output, and with the coupling it reads -67 dBc (section Mismatch below).

**Ladder.** Two arms of two diode-connected unit devices run from bt to btail, each with 16 segments at both ends. Their midpoint bm sits at the bridge's common mode, which is the core's, and biases both the bridge inputs and the gain stage's bases. The end resistors keep the arms from shunting the bridge's doubled tone. Arms tied straight across bt and btail conduct near the core's zero crossings, where the bridge output peaks, and took about a fifth of the tone in a scratch run (159 against 197 mVppd at slow_hot).

**Gain stage.** bt and btail reach the bases of a unit pair (QG1, QG2) through CG1 and CG2 (24 units each), and the bases are biased from bm through RB1 and RB2 (10 segments each). The loads are 5 segments. Each emitter has its own tail of 1 mA, with RE (6 segments) and CE (23 units) between the emitters. The chain from here to the outputs is DC-coupled, and with a single tail the stage's DC gain of about 60 (gm RG with 1.05 mA through 1.64 kohm) took a few mV of mismatch offset to the output stage and saturated it. Half of a first 40-sample run then failed at the first time step ("timestep too small"). With RE the DC gain is 1.6, and CE restores the gain at the doubled rate, where the stage runs at about 6.

**Output stage.** Two unit devices a side (QO1, QO2) at 3.3 mA, DC-coupled to the gain stage's collectors, with three segments (985 ohm) from each collector to vcc. Each side drives 50 ohm through the bench's DC block. The gain stage's loads put the output stage's emitters, and so its tail, near 0.7 V, which leaves the output devices about 1 V of VCE and keeps the output tail's node low (see Tails at the top of the supply).

## First cut of the multivibrator

The sizer (section The sizer) sizes the multivibrator in `lib/gsizer/multivibrator.tcl`, whose constants are named at the top of the file. The first cut uses hand equations, then the core's period law is fitted to runs of the loop at every corner, and the fitted law sets the timing currents. The output path has rules of its own, below the core's.

| Part | Rule | Default target |
|---|---|---|
| Timing capacitor CT | one MIM 4.75 um square at 1.5 fF/um2 | 33.8 fF |
| Top timing current | I = 4 Ct dV / (T - 26 ps) with dV = 0.35 V and T the core period at the band's high end x 1.07 (93.5 ps) | 0.70 mA a tail |
| Bottom timing current | the top current x (low end x 0.93) / (high end x 1.07), divided by a corner spread of 1.2 | 0.36 mA a tail |
| Common feed RK | (VBE(clamp) - dV) / (2 I + 2 Ifollow) at the top, with VBE(clamp) = 0.85 V, rounded to unit segments in parallel | 2 in parallel (147 ohm wanted) |
| Loads RL | VBE(clamp) / (2 I) at the bottom current, rounded up | 4 segments a side |
| Pair and cascode | 2 I at the top over 0.75 mA a unit device, rounded up | 2 units a side |
| Clamp | fixed | 1 diode and 3 segments in parallel a side |
| Followers | 0.7 mA each | 1 unit a side |
| Follower collector RC | 0.4 V at the follower current, rounded | 2 segments a side |
| Follower bypass CC | fixed | 4 MIM units a side |
| Feed bypass CK | fixed | 8 MIM units |
| Cascode base vtc | vcc - 1.6 V | 1.7 V at 3.3 V |

The output path's rules set each load by the drop it may take, so that every device keeps its VCE window. Then a gain-bandwidth check at the band's top (20 x 1.07 = 21.4 GHz doubled) puts each node's load against 10 fF of wiring and the unit devices on it, characterised at tt and at the target's hottest temperature, 85 C. A stage whose gain there falls under 2 only warns.

| Part | Rule | Default target |
|---|---|---|
| Bridge current and RT | 0.25 mA, RT for a 0.9 V drop | 11 segments |
| Bridge, coupling, ladder, gain stage coupling and bias | fixed | as in section The output path |
| Gain stage | 0.9 mA a side, RG for a 0.6 V drop, cascode base vcc - 0.6 V | 2 segments a side |
| Second stage loads | 0.7 V of full-switch swing a side at 0.6 mA a side, in strings that each carry at most 80% of the unit's rating at full switch (two at least) | 2 strings of 4 segments |
| Second stage common feed | 0.23 V at both tails, in parallel unit segments | 2 in parallel |
| Followers and RF | 0.5 mA each, RF for a 0.66 V drop at both | 2 segments |
| Output stage | 3.3 mA over 0.85 mA a unit at full switch, rounded up | 4 units a side |
| Output loads | 1.05 V of drop at half the tail, in strings that each carry at most 80% of the rating at the operating point | 2 strings of 4 segments |
| Degeneration, bypass, neutralisation | fixed | 2 segments and 10 MIM units a stage, 2 MIM units a side |
| Rating | every rppd's DC current a string at the top, against 80% of 1.2 mA per um (section Rated resistor currents); a role over it takes a 2 um by 2.25 um segment, and one over 80% of that fails | RK (1.40 mA a string) and RF (1.00 mA) wide |

The gain-bandwidth check of the default target, from the sizer's run below:

| Node | Load | Capacitance | Pole | Gain at 21.4 GHz |
|---|---|---|---|---|
| gain stage's collector | 654 ohm | 22.0 fF | 11.0 GHz | 6.55 |
| second stage's collector | 654 ohm | 12.0 fF | 20.4 GHz | 7.01 |
| follower's emitter | 75 ohm | 35.3 fF | 60.0 GHz | 0.94 |
| output | 46 ohm | 16.3 fF | 210.6 GHz | 2.08 |

The check counts the unit devices' own capacitances and the wiring, with the second stage's Miller capacitance on the gain stage's node, and leaves out the emitter resistance and the neutralisation. It reads high against the loop. Scratch probes of an earlier sizing at slow_hot and the band's top gave about 2.5 for the gain stage and 3.6 for the second stage against 6.6 and 7.0 here, so the check shows which node limits, and the spectrum bench gives the figure.

**Fitted law.** The law T = a / I + b is fitted at each corner to two runs of the loop at 3.3 V, one at each end of the timing current. The runs use the `sil_loop` netlist with the lumped wiring estimate and the tune bench's nets, and read the doubled rate after 1.5 ns. The fit is taken twice, the second time at the currents that the first one chose, so the band's ends need no extrapolation. From the second law, the bottom current is the largest that keeps every corner at or under 13.02 GHz doubled (14 x 0.93), rounded down to 10 uA, and the top current is the least that takes every corner to 21.4 GHz (20 x 1.07) or more, rounded up. slow_hot sets the bottom and fast_cold the top. The sizer prints the band that the law predicts at each corner against the target and names an end that misses. A core that would draw more than the target's core branch at the top is refused, because the branch is a row of the target (`mv-refuse-1` in `tests/sizer/multivibrator.test`).

`bin/gradient-sizer size -target targets/sil_vco.tcl` at commit 804cd10 gives the committed `sizes/sil_vco.tcl` below its first line, which names the tree on commit bd3aed6 in which it was first written, because a run that changes no size leaves that line as it is.

| Corner | Fit 1, at 0.356 and 0.702 mA | Fit 2, at 0.410 and 0.680 mA | Predicted doubled band |
|---|---|---|---|
| tt | a = 87.7 ps mA, b = -39.2 ps | a = 86.87 ps mA, b = -39.05 ps | 11.23 to 22.55 GHz |
| slow_hot | 68.4 ps mA, -10.0 ps | 63.99 ps mA, -4.71 ps | 12.88 to 22.37 GHz |
| fast_cold | 98.3 ps mA, -51.7 ps | 100.58 ps mA, -55.39 ps | 10.20 to 21.62 GHz |

The first fit chose 0.410 to 0.680 mA a tail, and the second 0.400 to 0.680 mA over vctrl 0 to 1.2 V. The bench law in the sizes file is itime0 = 0.4 mA and itime1 = 0.233 mA per volt. The core draws 2.76 mA at the top, against 4.3 mA in the target's core branch, and no end of the band is missed. Note that a negative b is not a negative delay. It is how the fit carries a swing that falls as the current rises, which makes the period fall faster than 1/I. The timing currents are higher than the 0.33 to 0.60 mA of commit d6fbd16, where the followers sat on taps and drew 1 mA each through the common feed. The two changes were not run apart.

## Tails and currents

**Window.** After the fit, the sizer runs the loop 12 times, at the three corners, both supply ends (3.135 and 3.465 V) and both ends of the timing current, and reads every HBT's VCE and every bench tail's collector after the first 1.5 ns. The highest VCE is 1.336 V (Q1 at fast_cold, 3.465 V and the bottom current), against the sizer's aim of 1.40 V and the vce_peak row's 1.5 V. These figures are for matched devices. With the kit's mismatch some samples hold QO1 or QO2 above 1.5 V, because the offsets of the DC-coupled path unbalance the output stage. From the same run (`bin/gradient-sizer size` at commit 804cd10), with each device's range in the sizes file's predicted section:

| Devices | VCE |
|---|---|
| Q1, Q2 (pair) | 0.382 to 1.336 V |
| QT1, QT2 (timing cascodes) | 0.644 to 1.195 V |
| QD1, QD2 (clamps) | 0.396 to 0.908 V |
| Q5, Q6 (followers) | 0.323 to 1.273 V |
| QB1 to QB4 (bridge) | 0.540 to 0.895 V |
| QL1 to QL4 (ladder) | 0.648 to 0.785 V |
| QG1, QG2 (gain stage) | 0.901 to 1.148 V |
| QC1, QC2 (cascodes) | 0.669 to 1.258 V |
| QS1, QS2 (second stage) | 0.195 to 1.323 V |
| QF1, QF2 (followers of the path) | 0.268 to 1.192 V |
| QO1, QO2 (output stage) | 0.731 to 1.255 V |

| Tail | Collector node | Range |
|---|---|---|
| timing | e1, e2 (above the cascode) | 1.30 to 2.20 V |
| follower | ep, en | 1.36 to 2.14 V |
| bridge | btail | 0.69 to 1.18 V |
| gain stage | gtailp, gtailn | 0.56 to 0.97 V |
| second stage | stailp, stailn | 1.66 to 2.32 V |
| followers of the path | ftailp, ftailn | 1.59 to 2.40 V |
| output stage | otail | 0.91 to 1.54 V |

A tail fits the 0.4 to 1.5 V window over a fixed degeneration or a cascode only if its collector moves by less than 1.1 V, and every tail does. The timing node sits one VBE and more above that of the tuning study's first multivibrator (0.25 to 1.81 V, section The multivibrator with real tails), which answers the headroom half of review finding M1. The cascode reads 0.64 to 1.20 V of VCE, and the mirror under it, which the bias issue builds, will see vtc less one VBE, about 0.7 to 1.0 V.

**Currents.** The timing and follower tails are planned from a supply-independent reference whose share proportional to absolute temperature, 0.477, is chosen so that slow_hot gets the same current as fast_cold with the rppd sheet at 234, 260 and 286 ohm per square (fast_cold, tt, slow_hot). The sizer tabulates every branch at vctrl 1.2 V for that reference, with every branch mirrored from it, and the table is the same at 3.135 and 3.465 V (review finding M2). From the same run:

| Corner | Timing | Follower | Bridge | Gain stage | Second stage | Followers of the path | Output stage | Total |
|---|---|---|---|---|---|---|---|---|
| tt | 1.360 mA | 1.400 mA | 0.250 mA | 1.800 mA | 1.200 mA | 1.000 mA | 3.300 mA | 10.310 mA |
| slow_hot | 1.350 mA | 1.390 mA | 0.248 mA | 1.787 mA | 1.191 mA | 0.993 mA | 3.276 mA | 10.236 mA |
| fast_cold | 1.350 mA | 1.390 mA | 0.248 mA | 1.787 mA | 1.191 mA | 0.993 mA | 3.276 mA | 10.236 mA |

Core, bridge and path draw 10.31 mA at tt, under the 10.4 mA that this step allows them, which leaves 0.6 mA of the 11 mA plan for the references and the converter. They are not in the table yet. The bench's tails take the tt values at every corner, 0.7% over the table's other two corners.

## Rated resistor currents

The kit rates rppd for a current density of 1.2 mA per um of drawn width, for 11 years at 105 C (SG13G2 Process Specification, section 2.8 Rppd, IMRPPD), so a unit segment 1 um wide carries at most 1.2 mA. The kit's rppd PCell gives the same limit. The first cut keeps every string at 80% of that or less (section First cut of the multivibrator), using parallel strings where the current is known to be high (the second stage's and the output's loads) and a segment 2 um wide and 2.25 um long where a single string must carry more (RK and RF). That segment has about the unit's resistance (325 against 327 ohm at tt) and twice its rating.

`gradient-sizer currents` (`lib/gsizer/currents.tcl`) checks the result on the benches themselves. For each corner and point it writes an operating-point deck from the bench's circuit, with the corner's models, temperature and vdd = 3.3 V, and with a 0 V probe in series with every rppd instance of the included cells and of the bench, so each resistor's current is its probe's branch current. It compares the current with 1.2 mA per um of the instance's width, prints the worst resistor of each corner and point and every one over its rating, and fails on any resistor over it, on a bench or cell that is missing or holds no rppd, on an ngspice error and on a probe that the log does not hold or that cannot be parsed. `make currents` runs it on the spectrum bench at vctrl 0, 0.6 and 1.2 V and on the tune bench at vctrl 0 and 1.2 V, at every corner, and `.ci/run` fails when it fails.

At commit 804cd10 it read 179 resistors at each of the 15 corner-points, and all are within rating. The worst is RG1's first segment at 0.899 mA, 0.75 of its rating (fast_cold). The wide RK strings carry 1.08 to 1.15 mA of their 2.4 mA, RF 1.00 mA, the output load strings 0.82 mA and the second stage's 0.30 mA.

`tests/sizer/currents.test` holds the check to a divider worked by hand. A 2.0 mA source feeds one unit segment in parallel with two in series, so the single unit carries 2/3 of 2.0 = 1.333 mA, and the check reads 1.33330 mA and names that unit as the one over its rating. Other cases put 1.21 and 1.19 mA through a 1 um unit and 2.45 and 2.3 mA through a 2 um one, swap the order of two resistors over rating (the larger is the worst either way), and feed a missing bench, a missing cell, a bench without rppd and logs with a probe removed, garbled or printed twice, each of which fails.

Three limits of the check are known. It reads the operating point, not the running loop, and in the running core the on side's load carries both timing tails (up to 1.36 mA at the top) for half of each period, so its mean is the operating point's but its peak is twice that. It takes the poly's density and not the contacts'. The process specification also rates a contact at 0.3 mA (section 2.15 Maximum Current Densities), and if a 1 um head holds three contacts, as the PCell library counts them, the head's limit is 0.9 mA, which RG1 meets with 0.1% to spare. And the ring's `sil_loop_ring` keeps its first path, whose output loads carry 1.65 mA and core loads up to 1.22 mA through 1 um units at its open-loop bench's operating point. That case (`currents-ring-1`) is a listed miss.

## Lumped wiring estimate

Until `sil_loop` is drawn, the tune and spectrum benches and the sizer's own runs carry a lumped estimate of its wiring, kept in the sizes file's wiring section. The sizer writes it into both benches as one capacitor from each hierarchical net to ground (for example `Cwire_xcore_lc x1.xcore.lc 0 10.5f`).

| Nets | Each | Basis |
|---|---|---|
| lp, ln (loads) | 15 fF | 10 fF, raised 1.5 times for the shield |
| lc (feed) | 10.5 fF | 7 fF, raised 1.5 times |
| kp, kn (clamps) | 4.5 fF | 3 fF, raised 1.5 times |
| e1, e2 (timing) | 10 fF | not raised, to be kept off the shield |
| ep, en | 66 fF | today's extraction of `sil_loop_ring`, net by net |
| btail, bt | 36 fF, 35 fF | as above |
| gtailp, gtailn | 29 fF, 34 fF | as above |
| gip, gin, bm | 30 fF | as above |
| xp, xn | 29 fF | as above |
| otail | 8 fF | as above |
| fcp, fcn, gxp, gxn, gcp, gcn, scp, scn, sc, stailp, stailn, fc, ftailp, ftailn, outp, outn | 10 fF | every node that the new path and the follower collectors added, at twice the 5 fF of the tuning study's path (review finding V3) |

The bridge's and ladder's nets and the first gain stage's emitters take what the extraction of the ring's loop gives them, since that part of the path is the same. The core's own nets take about what the ring core's extracted load, base and follower collector nets carry (4.6 to 10.5 fF), raised 1.5 times for the Metal1 shield, because they are planned on Metal3 and above over it (review finding M5). The timing nodes must stay off the shield. In the tuning study, 1.5 times the wiring on e1 and e2 took the slow_hot top from 21.25 to 17.90 GHz (section The multivibrator with real tails).

We checked the method once against today's extraction of the ring. The ring's spectrum bench at tt and vctrl 0.6 V, run on the ring's schematic at commit d6fbd16 with each net's extracted wiring lumped to ground (549 fF in all), read 14.40 GHz and 216.4 mVppd. The bare schematic read 17.96 GHz and 296.8 mVppd, and sign-off's spectrum run on the extracted loop at commit 8c62be1 (the same ring) read 15.07 GHz and 212.6 mVppd. Lumping therefore reads the frequency 4.4% low, which is on the safe side for the band's top, and the swing within 2%. It errs the other way at the bottom of the band, where slow_hot keeps 1.22 GHz to the 14 GHz limit. These were scratch runs of `build/views/spectrum.sp` with added capacitors, and the decks are not committed.

## Tune bench

`benches/tune.sp` runs on the multivibrator's `sil_loop`. The sizer writes it from `lib/gsizer/templates/tune.sp` with the bias line of the sizes file, the wiring estimate and one collector-emitter probe for each pair of HBT nets (20 pairs). The instance ties the pair's bases to the opposite collectors, which closes the loop. Every tail is a bench sink, the timing tails following vctrl by the law itime0 + itime1 * vctrl and the others fixed, and each output drives 50 ohm behind a 100 pF DC block.

The bench steps vctrl over 41 even steps from 0 to 1.2 V, with one short run a step. Each step sets vctrl with `alterparam`, rebuilds the circuit with `reset`, gives `option klu` again because `reset` drops it, and runs a 3.5 ns transient at a 2 ps step from the symmetric operating point, kicked by 12 fC into one collector. Every figure is read from 1.5 to 3.5 ns. A step needs 8 whole core periods and 20 mVpp on the core in that window, and a dead step prints no frequency, so the run fails and never reads 0 GHz.

| Figure | Reading |
|---|---|
| fout_min_ghz, fout_max_ghz | twice the core rate, from the rising zero crossings of v(cp) - v(cn), lowest and highest over the steps |
| max_gap_ghz | largest step between neighbouring points |
| min_step_ghz | smallest signed step, which the project's min_step row holds above zero |
| icc_max_ma | largest mean supply current in the window, set by the bench sinks until the bias network exists |
| vce_peak_v | largest v(c) - v(e) of any HBT after 1.5 ns, over every step |
| half_rate_worst_dbc | worst line at the core rate in outp - outn against the doubled line, over the steps |

The VCE peak is read after 1.5 ns because the kick drove the gain stage's QG1 to 1.65 V in the first 100 ps at fast_cold, which belongs to the bench's start and not to the circuit. The bench prints no lv_peak_v until sg13_lv devices exist, so the lv_stress row fails and never reads zero. A run costs about 64 CPU-s a corner on the schematic (63.9 CPU-s for one standalone run of the probe `build/views/tune.sp` at tt under `time`, on an earlier sizing before commit d6fbd16), against the plan's 3 minutes.

**Tuning sense.** The output frequency rises with vctrl over the whole control range, at every corner. A curve that turns over can meet fout_low, fout_high and tuning_gap and still lock a PLL to the rail, because the loop's feedback turns positive past the peak. The tune bench therefore prints the smallest signed step between neighbouring control points (`min_step_ghz`), and the project's min_step row in `signoff/sil_vco.toml` holds it at 0.0001 GHz or more at every corner.

`tests/test_tune.py` holds the deck's readings to a stand-in `sil_loop` of known frequency steps (`tests/cases/tune_loop.spice`), in 34 cases. They cover a linear rise, a rise and a fall in both orders, steps of 1.00 and 1.01 GHz (read as 0.999998 and 1.01), a flat step and a step of -0.01 GHz, dead steps, a half-rate line 6 dB over the doubled one early and late in the sweep, the larger VCE probe in both orders, the supply current against a hand sum, and garbled and failing cells. `mv-band-1` in `tests/sizer/multivibrator.test` compares the sizer's predicted band with the bench at tt, in 3 steps, within 2%.

## The multivibrator's loop on the schematic

`signoff sim signoff/sil_vco.toml tune` and `signoff sim signoff/sil_vco.toml spectrum` at commit 804cd10, on the schematic of `sil_loop` with the lumped wiring estimate (10 fF on every new node) and bench tails:

| Corner | fout_min | fout_max | max_gap | min_step | icc_max (bench sinks) | vce_peak | half_rate_worst |
|---|---|---|---|---|---|---|---|
| tt | 11.201 GHz | 22.553 GHz | 0.299 GHz | 0.257 GHz | 10.305 mA | 1.277 V | -79.0 dBc |
| slow_hot | 12.794 GHz | 22.365 GHz | 0.292 GHz | 0.170 GHz | 10.299 mA | 1.157 V | -84.3 dBc |
| fast_cold | 10.216 GHz | 21.636 GHz | 0.326 GHz | 0.221 GHz | 10.309 mA | 1.335 V | -76.3 dBc |

| Corner | vctrl | Doubled output | Swing | Half-rate tone | Core swing (cp - cn) |
|---|---|---|---|---|---|
| tt | 0 V | 11.19 GHz | 365.7 mVppd | -94.7 dBc | 802 mVpp |
| tt | 0.6 V | 16.89 GHz | 356.9 mVppd | -99.0 dBc | 700 mVpp |
| tt | 1.2 V | 22.54 GHz | 326.2 mVppd | -97.9 dBc | 654 mVpp |
| slow_hot | 0 V | 12.79 GHz | 360.5 mVppd | -94.5 dBc | 611 mVpp |
| slow_hot | 0.6 V | 18.28 GHz | 319.3 mVppd | -93.7 dBc | 569 mVpp |
| slow_hot | 1.2 V | 22.35 GHz | 270.8 mVppd | -97.1 dBc | 590 mVpp |
| fast_cold | 0 V | 10.21 GHz | 354.2 mVppd | -104.6 dBc | 991 mVpp |
| fast_cold | 0.6 V | 15.32 GHz | 360.7 mVppd | -98.9 dBc | 875 mVpp |
| fast_cold | 1.2 V | 21.61 GHz | 351.1 mVppd | -90.8 dBc | 769 mVpp |

The aims that this step set for the schematic:

| Aim | Reached |
|---|---|
| Swing at least 240 mVppd at both vctrl ends, every corner | 270.8 mVppd or more (slow_hot, vctrl 1.2 V) |
| Half-rate tone at most -30 dBc without mismatch | -76.3 dBc or less |
| Worst of 40 mismatch samples at most -25 dBc | -22.1 dBc at tt, missed (below) |
| Every HBT's peak VCE at most 1.40 V | 1.335 V (fast_cold, matched devices) |
| Core, bridge and path at most 10.4 mA at the top | 10.31 mA (bench sinks at 3.3 V) |
| Every rppd within its rating at each bench's operating point | 0.75 of it at most (section Rated resistor currents) |

The band is that of the sizer's prediction within 0.1% at the ends. Sign-off's schematic items on the tune and spectrum rows pass, and the rows stay on the pending list because the loop is not drawn.

**Mismatch.** The same `signoff sim signoff/sil_vco.toml spectrum` ran the half_rate_mc row's 40 samples at tt and vctrl 0.6 V. The worst reads -22.1 dBc (sample 30) and the next -24.1 dBc (sample 27), so 2 of 40 are over the -25 dBc that this step aimed at, and none is over the row's -20 dBc. The best reads -47.2 dBc. At slow_hot the 40 samples fail the row. There sample 30 reads -16.6 dBc and 5 of the 40 are over -20 dBc, while fast_cold reads -28.4 dBc at worst (`bash .ci/run` at commit 6b1e52b). At commit d6fbd16, with the ring's path on this core, the worst was -17.7 dBc with five samples over -20 dBc. What leaks is in section Mismatch of the multivibrator's loop.

## Mismatch of the multivibrator's loop

The kit varies a unit npn13G2's area factor by 10% (one sigma), which scales its currents, junction capacitances and series resistances together, and a unit rppd by 1.67% and a MIM unit by 0.25%. Scratch runs of the spectrum bench at tt and vctrl 0.6 V on the netlists of this step (not committed; they used the netlists of a snapshot a few minutes older, with itime0 at 0.41 mA and RC1, RC2 at one segment, whose 40 samples read -23.3 dBc worst) put one such change on one device at a time and read the half-rate tone. A 2-sigma area change on each of the 334 instances was linear within 1 dB, and the root-sum-square of their tones is -29.4 dBc against the 40 samples' rms of -30.8 dBc. The shares of that sum:

| Devices | Share | One sigma of area on every unit of both sides |
|---|---|---|
| QB3, QB4 (bridge, bottom) | 61% | -31.6 dBc |
| QB1, QB2 (bridge, top) | 21% | -36.2 dBc |
| QD1, QD2 (clamps) | 11.5% | -38.8 dBc |
| Q5, Q6 (followers) | 4.4% | -43.0 dBc |
| RL1, RL2 (loads) | 1.4% | -47.8 dBc |
| Q1, Q2 (pair) | 0.6% | -51.2 dBc |
| every other device | 0.1% or less each | |

A VBE offset alone does not explain the tone (the root-sum-square of one-sigma offsets is -37.9 dBc). On QB3, scaling only its currents, only its junction capacitances or only its series resistances by 10% gives -42.5, -42.4 and -44.2 dBc, so the diode's capacitance and resistance leak as much as its current share does. The contributions add nearly in phase, and with an rms near -29.4 dBc the worst of 40 draws falls between -24.3 and -19.2 dBc (5 to 95%). The row's -20 dBc is therefore met at tt with little margin, and it fails at slow_hot. At the median, -25 dBc needs about -32.5 dBc rms.

No sizing of this topology reached that. Two bridge units instead of one and 32 coupling units instead of 16 lowered the sum by 0.9 dB, which is the best of the changes tried. Four bridge units cut each unit's share by 6.6 dB rather than 12 dB, because the larger diodes' capacitance makes the same relative mismatch count more, and the other diodes' shares rise with them. More bridge current raises the bottom diodes' share and less raises the top diodes'. Doubling the followers or the clamps takes away their own share but raises the bridge's and moves the band (by 1.4 and 2.9 GHz at vctrl 0.6 V), and the doubled clamps leave 203 mVppd at slow_hot and vctrl 1.2 V. The worst of 40 also moves by several dB when instances are added, because the fixed seeds then fall on other devices. With 32 coupling units, which change no sensitivity, it read -19.5 dBc. The root-sum-square over every instance is the better measure of a change. Reaching -25 dBc needs a change of structure that makes the bridge's mismatch smaller against the doubled tone, such as a larger swing at the bridge's inputs, and the layout issue must judge the row after extraction with that in view.

## Why the core changed

Every timing pole of the ring is an rppd segment against MIM units. The kit's corners move the rppd sheet from 234 to 286 ohm per square and the MIM from 0.9 to 1.1 times nominal, so the RC product spreads 1.49 times between fast_cold and slow_hot. With the band's own 20 / 14 = 1.43, an RC-timed core must tune 1.43 x 1.49 = 2.13 times at every corner. These attempts on the ring were recorded:

| Attempt | Tuning at each corner | Recorded in |
|---|---|---|
| Tail currents (only the follower current moves it) | 1.19 to 1.30 | the tuning study, section Tail currents on the present ring (extracted) |
| The kit's MOS varicap in place of the timing MIMs | 1.43 to 1.51 | the tuning study, section The kit's MOS varicap |
| The varicap and the follower current together | 1.64 to 1.81 | the same section |
| A capacitively degenerated pair | 1.16 to 1.19 | the plan ("Self-injection-locked VCO and gradient sizer"), section The circuit |

The multivibrator's period follows its current, and at a fixed current its corners spread only 1.18 to 1.25 times, because VBE falls with temperature while the MIM rises (the tuning study, section The same devices as an emitter-coupled multivibrator). This is review finding V2.

The ring's band on its drawn loop comes from `make study-ring-band` at commit e788082, which cuts the tune bench's template to the ring's ports and its own bench law (from `benches/spectrum.sp`) and runs it with `signoff sim` on the extracted `sil_loop_ring` at every corner. It is kept out of CI because it takes 10.5 CPU-min for the three corners. The extracted ring's HBTs are not probed.

| Corner | fout_min | fout_max | max_gap | min_step | icc (bench sinks) | half_rate_worst |
|---|---|---|---|---|---|---|
| tt | 14.858 GHz | 15.295 GHz | 0.011 GHz | 0.010 GHz | 9.855 mA | -54.6 dBc |
| slow_hot | 12.456 GHz | 12.795 GHz | 0.009 GHz | 0.008 GHz | 9.853 mA | -54.4 dBc |
| fast_cold | 18.375 GHz | 18.995 GHz | 0.016 GHz | 0.014 GHz | 9.858 mA | -55.4 dBc |

With its bench law the ring tunes 3% at a corner and spreads 1.49 times over the corners, so it misses fout_low at tt and fast_cold and fout_high at every corner.

## The ring core

The ring is the reference design's core, and we keep it as the sizer's second core because the lock analysis is defined on it. Its cells are `sil_core_ring` and `sil_loop_ring`, sized in `sizes/sil_vco_ring.tcl` from `targets/sil_vco_ring.tcl` (`core ring`). Both are drawn, and sign-off holds them by DRC, LVS and extraction. The open-loop bench probes the ring's loop, and the spectrum bench stays on its extracted loop, so that the half_rate row keeps passing after extraction while `sil_loop` is not drawn. The ring's tuning is not judged in CI (section Why the core changed).

It is a single-stage differential ring. A cascode pair (Q1 to Q4) drives rppd loads, and emitter followers (Q5, Q6) feed the signal back to the pair's bases. The loop inverts at DC and oscillates where the poles add another 180 degrees. The cell `sil_core_ring` holds the pair, the cascode, the loads, the followers with their collector resistors and bypass capacitors, and the cascode bias bypass. The tails are still fed by the benches, so their nodes are ports, and the feedback connection is brought out as two pairs of ports (`ep`, `en` at the follower emitters and `inp`, `inn` at the pair's bases) so that a bench can close or open the loop.

| Port | Description |
|---|---|
| vcc | 3.3 V supply |
| vss | ground and substrate |
| vcas | cascode base bias, bypassed to vss inside the cell |
| tail | common emitter of the pair, fed by the tail mirror |
| inp, inn | bases of the pair |
| ep, en | follower emitters, fed by the follower tails and driving the bridge |

## First cut of the ring

The ring's sizes come from hand equations, which the sizer (`bin/gradient-sizer size`, rules in `lib/gsizer/firstcut.tcl`) evaluates from the target. They are written for a free-running core at the top of its band, half the target's highest output frequency (10 GHz for 14 to 20 GHz), because the bridge pulls it down. The ring's target gives exactly the drawn core and the output path above, and each constant of the rules is a named variable at the top of the rules file.

**Currents.** The ring's target splits its current into branches: core 4.5 mA, bridge 0.14 mA, gain stage 2.0 mA, output stage 3.3 mA and mirror references 1.0 mA (10.94 mA of the 12 mA limit). A target whose branches need more than its current limit is refused. Until the converter exists, vctrl moves current from the pair's tail into the followers by a linear law. Each follower takes a fifth of the core branch at vctrl 0 (0.9 mA) and gains a ninth of that per volt (0.1 mA/V), and the pair gives up the same, starting from what is left of the branch at the top of the control range, rounded down to 0.1 mA:

    itail = 2.5 mA - 0.1 mA/V * vctrl,   ifollow = 0.9 mA + 0.1 mA/V * vctrl (each)

The core then draws 4.30 to 4.42 mA, and core, bridge and output path together 9.74 to 9.86 mA. The law tunes the core by only 3% (section Output path on the schematic), so the tuning itself is left to the bias issue.

**Pair size.** An npn13G2 peaks near 350 GHz fT at about 2.5 mA per emitter. We run the pair at a quarter of that, 0.625 mA per emitter when one side takes the whole tail, which gives four unit devices a side. This keeps the drop across the emitter and base resistances small against VT, which would otherwise eat into the loop gain, and the lower current density slows the devices, which we want here. The cascode and the follower get one unit for every 2.5 mA they carry, so one each.

**Load.** Three equal poles need a loop gain of more than 8 (18 dB), and we ask three times that of the pair alone. The low-frequency gain of the pair is

    A0 = (Itail / 2) * RL / VT

so the load is the smallest whole number of segments with A0 of at least 24. With two unit segments, RL = 657 ohm and A0 = 1.22 mA * 657 ohm / 25.9 mV = 31, or 30 dB, before the losses in the devices.

**Poles.** An unslowed core has its 180 degree point between 100 and 200 GHz, so MIM capacitance sets the poles. The load pole and the follower base pole are placed at half the top core frequency, the base pole with one MIM unit, and the follower emitter pole at 2.5 times it. Each count is rounded to the nearest whole unit, and a pole that would take less than half a unit is refused, because the drawn units cannot set it. The rules take the currents at the middle of the control range.

| Node | Elements | Pole |
|---|---|---|
| load (lp, ln) | RL = 657 ohm, CL = 2 units = 49.3 fF to vcc | 1 / (2 pi RL CL) = 4.91 GHz |
| follower base (gp, gn) | RF = 4 units = 1313 ohm from the load, CF = 1 unit = 24.6 fF to vss | 1 / (2 pi RF CF) = 4.93 GHz |
| follower emitter (ep, en) | CB = 10 units = 246 fF to vss, driven by the follower | gm / (2 pi CB) = 24 GHz at 0.96 mA |

These three poles alone would reach 180 degrees well above the band. As before, the follower's output impedance, inductive above a few GHz when driven from RF, adds the missing phase, and the sizer's small-signal model carries it. The bridge then pulls the core down by its load on the follower emitters.

**Follower collector.** Without a collector resistor the follower's VCE is vcc - V(ep) = 1.67 V at rest, over the 1.5 V limit before any swing. The first cut takes enough whole segments to bring it to 1.25 V or below, which is two (657 ohm at 0.96 mA, 1.02 V at rest). A collector resistor alone then swings with the emitter capacitor's current and adds that swing to the peak, which is how the core reached 1.52 V (review finding O1). So the collector is bypassed to vcc by CC, sized for a reactance of at most RC / 2.5 at the lowest core frequency (7 GHz), which takes four units (98 fF). The followers now peak at 1.31 V in the extracted core at every corner, and 1.35 V in `sil_loop_ring` at tt and fast_cold.

**Cascode bias.** With the tail at V(ep) - VBE and the pair's collectors at vcas - VBE, vcas is set to split the room between the pair and the cascode evenly and rounded to 0.1 V. That gives 2.5 V, which the benches take as vdd - 0.80 V until the bias network exists. The bypass is sized so that its reactance at the lowest core frequency is at most a fifth of the load, which takes eight unit MIMs (197 fF) to vss.

**Output path.** The rules run from the output back to the bridge. Both targets give the same path.

| Part | Rule | Both targets |
|---|---|---|
| Output stage current | the output branch | 3.3 mA |
| Output units a side | one per mA at half the stage's current, rounded up | 2 |
| Output load RO | the most segments that drop at most 1.65 V at half the current | 3 (985 ohm) |
| Output swing check | 2 I (RO parallel 50 ohm) fully switched, at least 1.5 times the target's swing | 314 against 300 mVppd |
| Gain stage current | the gain branch, half in each emitter's tail | 2.0 mA |
| Gain stage load RG | puts the output stage's emitters at 0.7 V: (vcc - 0.7 V - VBE) / (Igain / 2), rounded | 5 (1.64 kohm) |
| Degeneration RE | DC gain RG / (RE / 2) at most 1.7, rounded up | 6 (1.97 kohm) |
| Bypass CE | reactance at the lowest output frequency (14 GHz) at most 0.8 re of the gain device | 23 units (566 fF) |
| Bridge current | the bridge branch, at most a quarter of the follower's current | 0.14 mA |
| Bridge feed RT | holds bt one diode VBE (at a quarter of the bridge current) above the follower emitters | 20 (6.6 kohm) |
| Ladder ends RA | at least 7 diode resistances (VT at a quarter of the bridge current, 739 ohm), rounded up | 16 (5.3 kohm) |
| Bias RB, RX | 4.4 diode resistances, rounded | 10 (3.3 kohm) |
| Gain coupling CG | at least 5.6 times the gain device's input capacitance with its Miller gain (101 fF) | 24 units |
| Bridge coupling CX | reactance at the lowest core frequency at most 57 ohm | 16 units (394 fF) |
| Bridge diodes | two units each, from the mismatch runs (section Mismatch) | 2 |

The sizer also lists each bench-fed tail's node at 3.465 V over both temperature ends and both vctrl ends, for the bias issue (section Tails at the top of the supply).

## The sizer

`bin/gradient-sizer size` reads the target and dispatches on its core. The size command is a pipeline of step procedures, one file a step for the ring (`target.tcl`, `firstcut.tcl`, `kit.tcl`, `core.tcl`, `lock.tcl` and `sizes.tcl` in `lib/gsizer/`) and `multivibrator.tcl` for the multivibrator, which takes the output path from the ring's first-cut and kit steps. For the ring the sizer applies the first cut, characterises the unit devices in ngspice, predicts the core's open loop, checks every device's VCE window, lists the tail nodes, reports the lock condition and writes the sizes file named by `-sizes`. `make size` sizes both targets, the ring's into `sizes/sil_vco_ring.tcl` and the default into `sizes/sil_vco.tcl`.

`bin/gradient-sizer views` writes the views of one sizes file into `build/views/` with no simulation, and the file's core picks the cells and benches. From the ring's sizes it writes the netlists `sil_core_ring.spice` and `sil_loop_ring.spice`, the sign-off benches `benches/openloop.sp` and `benches/spectrum.sp`, and probes for standalone runs (`openloop.sp`, `spectrum.sp`). From the multivibrator's it writes `sil_core.spice`, `sil_loop.spice`, the sign-off bench `benches/tune.sp` and its probe `tune.sp`. `make views` writes both cores' views and the ring's layouts. The committed netlists in `cells/` and benches in `benches/` are held equal to them by `[[rebuilt]]`. The sizes file has one entry a device, each with its unit cell and count, and the bench bias as SPICE text, so the views are copied from it and never rounded.

The unit devices are characterised in one ngspice run a temperature (`build/runs/size/kit`), at each device's own current. For the npn13G2 it reads the VBIC operating point (gm, gpi, gmu, gx, go, cbe, cbc, cbcx, cbep, cbcp and VBE), and adds the extrinsic rbx, re and rcx and the overlap capacitances cbeo and cbco from the kit's model card, which the operating point leaves out. Note that ngspice's VBIC go is dIc/dVbc, so the output conductance is minus go. The rppd and MIM units are measured at each temperature. On one unit device at 0.25 mA and VCE 0.9 V, the y-parameters of this hybrid-pi at 10 GHz came within 0.5% of ngspice's ac analysis for y12 and y22, within 0.1% in the magnitude of y21 with 0.5 degrees less phase, and 7% low in the susceptance of y11. That comparison was a scratch run and is not committed.

The model is the core's differential half circuit, with the tail, vcas and vcc at ac ground, the follower collector's bypass in parallel with its resistor, and the next stage's pair and cascode loading the follower emitter as in the closed ring. The bridge's load is left out. The loop is broken at the pair's base and read at the follower emitter, and Q = (w0/2)|dphi/dw| is taken at the 180 degree point. The ring's amplitude comes from the describing function of a tanh pair at the loop gain there, and each device's ac VCE is scaled to it. The VCE window is checked at both supply ends (3.135 and 3.465 V), both temperature ends (-40 and 85 C) and both vctrl ends, from 0.4 V (where the kit's model card is measured from) to the target's limit, and every device that leaves it is named. The ring's target has two misses, both the pair's tail device at 3.135 V and -40 C (0.31 to 0.40 V), which the bias issue answers with the tail's degeneration. The output path's devices are checked at DC only, because the model has no amplitude for the doubled-rate chain. The sizer always writes its outputs, and only `-require-lock` makes it exit non-zero on a margin that is below 1 or unknown (a ring with no predicted amplitude).

Einj/E comes from a translinear model of the bridge. E is the f0 line of ep - en, which is half of the predicted swing_core_mvppd, and each bridge input swings e = E/2 with the coupling capacitors taken as shorts at f0. With the bridge's top and bottom currents held constant, each pair of diodes shares its current by the translinear principle, so v(bt) - v(btail) = const - 2 VT ln(2 cosh(e cos(theta)/VT)). Einj is the 2f line of that waveform, summed over 512 points of one period, with VT at the target's nominal temperature (27 C). The ratio grows as e/(4 VT) for a small drive and approaches 4/(3 pi) = 0.424 for a large one, so with Q near 0.64 the margin Einj/E / (2Q) stays below 0.34 at any amplitude. The model leaves out the coupling capacitors' divider, the diodes' capacitance and the bridge's loads (the feed resistor, the ladder and the gain stage's coupling). `tests/sizer/lock.test` holds it to hand calculations at four drives: e/(4 VT) at e = VT/20, the series of ln cosh at e = VT (0.2165), a Simpson sum over a quarter period at e = 2 VT, and 4/(3 pi) - pi VT^2/(6 e^2) = 0.4231 at e = 20 VT. The sizes file carries the result as einj_ratio, lock_margin and lock_verdict.

The ring's target (the default target until the multivibrator), from `make size` at commit 75cde5d, against the sizer's open-loop probe on the schematic at tt (`make views` at the same commit, then the probe as below):

| Figure | Predicted | Simulated |
|---|---|---|
| Open-loop gain at 100 MHz | 26.33 dB | 26.32 dB |
| 180 degree frequency | 9.39 GHz | 9.03 GHz |
| Loop gain there | 6.00 dB | 6.43 dB |
| Q | 0.640 | 0.656 |
| Ring swing at the follower emitters | 239 mVppd | 370 mVppd |
| VCE of pair, cascode, follower (DC) | 0.808, 0.892, 1.045 V | 0.809, 0.892, 1.044 V |
| Follower peak VCE in the ring | 1.264 V | 1.349 V |

The 180 degree frequency reads 4% high, as it did for the first core (3%), and the ring swing a third low, because the describing function of the tanh pair alone does not capture the amplitude (review finding T3). The follower's peak VCE is read 0.085 V low with it.

## Open-loop bench

The open-loop bench `benches/openloop.sp` runs on the ring's `sil_loop_ring`. It breaks the loop at the pair's bases and closes it at DC through two 1 mH inductors, and a copy of the core loads the follower emitters as the closed loop does. A closed `sil_loop_ring` in the same deck gives the free-running frequency, the core's own amplitude and the follower's peak VCE. The ring starts from its symmetric operating point and is kicked by 12 fC into one load node, because an asymmetric start would leave the two halves at different self-heating temperatures. It runs 4 ns, and its figures are printed only when its swing from 3 to 4 ns is within 2% of the nanosecond before and it crosses zero rising at least five times from 2 ns. The broken loop is then driven at f180 with the ring's own amplitude, and Einj/E and the lock margin are read from that transient (the lock study says how). Every tail is an ideal bench sink at its vctrl 0.6 V value and vcas is vdd - 0.80 V. Both transients start from the operating point with every sink at its full value, and the part that a transient does not need (the probe and its replica for the ring, the ring for the driven loop) falls to a thousandth of its current over the first 100 ps (section Bench starts). A run without a 180 degree crossing, a settled ring or a doubled tone is void, so sign-off never reads a zero. `signoff run` runs it at every corner on the extracted netlists, and `.ci/run` prints its figures. The sizer's probe runs it alone on the schematic:

    make views && cd build/views && SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2 ngspice -b openloop.sp

On the schematic (`signoff sim` of the bench with `--schematic` at commit 3316f16) and extracted (`bash .ci/run` on a clean clone at commit 424dbe5):

| Figure | tt schematic | tt extracted | slow_hot extracted | fast_cold extracted |
|---|---|---|---|---|
| Open-loop gain at 100 MHz | 26.32 dB | 26.41 dB | 25.36 dB | 27.98 dB |
| 180 degree frequency | 9.79 GHz | 8.16 GHz | 6.72 GHz | 10.31 GHz |
| Loop gain there | 3.52 dB | 3.47 dB | 2.62 dB | 4.45 dB |
| Q | 0.644 | 0.623 | 0.634 | 0.604 |
| Free-running frequency | 8.99 GHz | 7.54 GHz | 6.31 GHz | 9.35 GHz |
| Swing at the follower emitters | 276 mVppd | 254 mVppd | 260 mVppd | 235 mVppd |
| Follower peak VCE | 1.295 V | 1.314 V | 1.303 V | 1.322 V |
| Einj/E | 0.182 | 0.124 | 0.115 | 0.134 |
| Lock margin | 0.141 | 0.099 | 0.091 | 0.111 |

The deck's readings are held against hand figures on stand-in loops in `tests/test_openloop.py`. The stand-in core is a tanh limiter with three buffered RC poles, with equal and unequal poles in both orders, and the stand-in bridge is k |v(ep) - v(en)|. The tests hold the frequency within 1%, Q within 2%, the ring frequency within 3%, the swing within 5% of the limiter's describing-function amplitude, and Einj/E and the margin within 2%. A ring whose loop gain is too low or that still grows, a bridge with a flat output, two poles that never reach 180 degrees, and a missing or garbled cell all void the run. The bench's ring ran 3 ns until commit 43f1201, which voided the extracted run at slow_hot, where the loop still grew by 4.7% from 2 to 3 ns (review finding L6).

The bridge loads the follower emitters and moves the 180 degree point from 9.03 GHz (`sil_core_ring` alone, the sizer's probe at commit 75cde5d) to 9.79 GHz on the schematic, with 2.9 dB less loop gain there. The first extracted layout (commit 0dceee3) kept only 1.3 dB there at slow_hot, where its ring was also the slowest to settle. With the core's emitter route widened (commit 424dbe5) the extracted loop keeps 2.6 dB there.

## Output path on the schematic

Every figure in this section is one of the ring's loop, `sil_loop_ring`, with bench tails, on the schematic. The study target `make study-output` that this section cites ran the ring's spectrum bench, and it was removed with that bench at commit 804cd10. The spectrum bench runs in `make signoff` at every corner and at vctrl 0, 0.6 and 1.2 V, from commit 75cde5d:

| Corner | vctrl | Doubled output | Swing | Half-rate tone | Core swing |
|---|---|---|---|---|---|
| tt | 0 V | 17.69 GHz | 298.8 mVppd | -118.8 dBc | 276 mVppd |
| tt | 0.6 V | 17.98 GHz | 297.5 mVppd | -122.9 dBc | 276 mVppd |
| tt | 1.2 V | 18.25 GHz | 294.7 mVppd | -119.4 dBc | 274 mVppd |
| slow_hot | 0 V | 14.61 GHz | 249.7 mVppd | -118.7 dBc | 284 mVppd |
| slow_hot | 0.6 V | 14.83 GHz | 245.8 mVppd | -119.0 dBc | 282 mVppd |
| slow_hot | 1.2 V | 15.03 GHz | 239.1 mVppd | -121.7 dBc | 277 mVppd |
| fast_cold | 0 V | 22.25 GHz | 314.2 mVppd | -117.2 dBc | 255 mVppd |
| fast_cold | 0.6 V | 22.67 GHz | 314.1 mVppd | -109.9 dBc | 257 mVppd |
| fast_cold | 1.2 V | 23.05 GHz | 313.9 mVppd | -91.7 dBc | 256 mVppd |

The margins that this step set for the schematic, so that the rows still hold after extraction, are all met:

| Margin | Aim | Reached | From |
|---|---|---|---|
| Swing at tt, every vctrl point | at least 260 mVppd (aim 300) | 294.7 mVppd | table above |
| Swing at slow_hot, every vctrl point | at least 220 mVppd | 239.1 mVppd | table above |
| Half-rate tone at tt, no mismatch | at most -30 dBc | -118.8 dBc | table above |
| Core, bridge and output path together | at most 10 mA | 9.86 mA at vctrl 1.2 V | the bench tails' law |
| Peak VCE of every HBT at tt | at most 1.40 V | 1.346 V (Q6, vctrl 0) | `make study-output` |
| Peak VCE of every HBT at fast_cold | at most 1.48 V | 1.350 V (Q5, vctrl 0) | `make study-output` |
| Doubled output at the nominal point (tt, 0.6 V) | 14 to 20 GHz | 17.98 GHz | table above |

The supply current is the sum of the bench's sinks, because every DC path in the cell ends in a tail. The peak VCE comes from `make study-output` (below), which adds a maximum of v(c) - v(e) over the measured window for each of the 30 HBTs to a copy of the bench. It read 1.346 V at tt and vctrl 0, against 1.346 V for the same circuit in a scratch run of our own deck. The followers peak highest at vctrl 0 at every corner (1.344 V at slow_hot), even with their collectors bypassed, and the cascode is highest at fast_cold and vctrl 1.2 V (1.310 V). Note that fast_cold runs the doubled output at 22 to 23 GHz, and slow_hot at 14.6 to 15.0 GHz. Bench tails tune the core by only 3%, so the tuning range, and with it the fout rows, wait for the converter.

**Output stage at slow_hot (O2).** The swing is lowest at slow_hot and vctrl 1.2 V (239.1 mVppd), where the core runs fastest within that corner and the gain stage gives least at the doubled rate. The output stage switches 3.3 mA into 985 ohm parallel with 50 ohm a side, 314 mVppd if fully switched. It reaches 314 mVppd at fast_cold, and 95% of that figure at tt and 76% at slow_hot.

**Tails at the top of the supply (O3).** Each tail device will sit under its node. The sizer lists the nodes at 3.465 V over -40 to 85 C and both vctrl ends, and `make study-output` reads them at 3.465 V, vctrl 0.6 V:

| Tail | Sizer, 3.465 V | slow_hot, 3.465 V | fast_cold, 3.465 V |
|---|---|---|---|
| pair (tail) | 0.84 to 1.08 V | 0.97 V | 0.94 V |
| each follower (ep, en) | 1.72 to 1.86 V | 1.76 V | 1.81 V |
| bridge (btail) | 0.91 to 1.18 V | 1.02 V | 0.96 V |
| gain stage (gtailp, gtailn) | 0.79 to 1.02 V | 0.85 V | 0.87 V |
| output stage (otail) | 0.90 to 1.01 V | 0.87 V | 1.04 V |

The simulated nodes fall within 0.03 V of the sizer's ranges. The output stage's tail sits near 1 V, not at vcc - VBE as the plan first had it, because the gain stage's loads set its bases, so its tail needs far less than the 1.1 V of degeneration the plan allowed. The follower tails, whose nodes reach 1.86 V, need the most. Every tail will be fed from a fixed or tuned mirror by the bias issue, which chooses each one's degeneration from this table.

### Mismatch

`signoff sim signoff/sil_vco.toml spectrum --corner tt --schematic --at vctrl=0.6 --samples 40` at commit 75cde5d, the same 40 samples that `make signoff` judges for half_rate_mc, gives a worst half-rate tone of -21.2 dBc (sample 25). The next are -21.5 and -21.7 dBc, the median is -31.2 dBc, and 7 of the 40 samples read above -25 dBc. The swing stays between 275 and 303 mVppd and the doubled output between 17.54 and 18.13 GHz. The row holds on the schematic, but by only 1.2 dB, and the layout's own asymmetry will take some of that.

The kit's mismatch model gives every unit npn13G2 a 10% spread in area (one sigma), and every unit rppd about 2% in resistance. In scratch runs of our own decks, not committed, each change was tried by itself at tt, vctrl 0.6 V:

| Change | Bridge on the follower emitters | Bridge coupled through CX |
|---|---|---|
| 1 mV at one side of the pair's input | -29.8 dBc | -67.0 dBc |
| 1% on one load | -31.7 dBc | -48.4 dBc |
| 1 mV at one bridge diode | -35.3 dBc | -52.7 dBc |
| One follower's area at its own one sigma (10%) | | -37.3 dBc |
| One bridge diode's area at its own one sigma (7%, two units) | | -34.6 dBc |

The first 40-sample run, with the bridge on the follower emitters, read -5.2 dBc worst and 14 samples over the limit. The coupling removes the core's offset, and what is left comes from the follower's and the bridge's areas, which change their capacitances as well as their VBE. Four units a diode read worse in a scratch 40-sample run (-17.9 dBc) than two, and worse per sigma too (-32.3 dBc for one diode at its own 5%), so the diodes' capacitance, which grows with the units, matters more than their VBE. More margin needs larger followers, which cost swing (two units a side took the slow_hot swing to 222 mVppd in a scratch run), or a bridge whose capacitance matters less. That is left for the layout issue, where the extracted row is judged (review finding U3).

### Trade study

`make study-output` at commit 75cde5d runs the standalone spectrum probe on copies of the committed views, changing one bench current or the cell at a time, at tt and slow_hot. The half-rate column is the worst of 8 mismatch seeds at tt (seeds 1 to 8, the same as sign-off's first 8 samples).

| Change | Core swing, tt / slow_hot | Swing, tt / slow_hot | Half-rate, worst of 8 |
|---|---|---|---|
| Bridge 0.07 mA | 313 / 327 mVppd | 263 / 187 mVppd | -17.2 dBc |
| Bridge 0.14 mA (design) | 276 / 282 mVppd | 297 / 246 mVppd | -21.7 dBc |
| Bridge 0.28 mA | 204 / 184 mVppd | 245 / 149 mVppd | -21.9 dBc |
| Pair tail 2.0 mA | 202 / 188 mVppd | 221 / 139 mVppd | |
| Pair tail 2.5 mA (design) | 276 / 282 mVppd | 297 / 246 mVppd | |
| Pair tail 3.0 mA | 324 / 333 mVppd | 312 / 286 mVppd | |
| No gain stage | 275 / 280 mVppd | 70 / 55 mVppd | |

Less bridge current leaves the core more swing, but the bridge's own tone falls faster and the half-rate tone rises. More bridge current clamps the core's swing, so the design sits between. The pair's tail is the core-swing lever. 3.0 mA would add 40 mVppd at slow_hot but costs 0.5 mA, which the budget of 10 mA does not hold with the gain stage, and raises the followers' peak VCE with the larger swing. Without the gain stage the bridge's doubled tone of about 50 mVppd drives the output stage directly and gives 70 mVppd, so the gain stage is what carries the swing row. The bridge current was changed without RT, so the top feed and the tail differ by the change, and the difference flows through the ladder.

## Output path after extraction

With `sil_loop_ring` drawn, sign-off judges the spectrum rows on its extracted netlist (parasitics "rc", 567 fF of wiring over `sil_loop_ring` and 195 fF over the core). From `bash .ci/run` on a clean clone at commit 424dbe5:

| Corner | vctrl | Doubled output | Swing | Half-rate tone | Core swing | Core's own doubled line |
|---|---|---|---|---|---|---|
| tt | 0 V | 14.85 GHz | 213.5 mVppd | -55.0 dBc | 253 mVppd | -80.1 dBc |
| tt | 0.6 V | 15.07 GHz | 212.6 mVppd | -55.0 dBc | 255 mVppd | -80.8 dBc |
| tt | 1.2 V | 15.28 GHz | 208.9 mVppd | -54.9 dBc | 254 mVppd | -81.6 dBc |
| slow_hot | 0 V | 12.44 GHz | 163.9 mVppd | -55.1 dBc | 261 mVppd | -84.2 dBc |
| slow_hot | 0.6 V | 12.62 GHz | 161.5 mVppd | -55.0 dBc | 261 mVppd | -85.1 dBc |
| slow_hot | 1.2 V | 12.78 GHz | 156.4 mVppd | -54.9 dBc | 257 mVppd | -86.1 dBc |
| fast_cold | 0 V | 18.36 GHz | 270.7 mVppd | -55.5 dBc | 232 mVppd | -75.9 dBc |
| fast_cold | 0.6 V | 18.68 GHz | 270.0 mVppd | -55.6 dBc | 235 mVppd | -76.6 dBc |
| fast_cold | 1.2 V | 18.98 GHz | 267.4 mVppd | -55.6 dBc | 236 mVppd | -77.3 dBc |

The half_rate row holds with 35 dB to spare, and the bridge fault turns it to -10.1 dBc in the same run. The 40 mismatch samples at tt read -18.9 dBc at worst (sample 21), with two samples above -20 dBc and a median of -26.5 dBc, so half_rate_mc misses by 1.1 dB. The swing holds at tt and fast_cold and misses at slow_hot by 36 to 44 mVppd. Both rows stay on the pending list.

Note that the doubled output now runs at 12.4 to 19.0 GHz over the corners, 16% below the schematic at tt and vctrl 0.6 V (15.07 against 17.98 GHz). The first extracted layout read 16.93 GHz there, and widening the core's emitter route in commit 424dbe5 added about 17 fF on each follower emitter and took it to 15.07 GHz. The point is still inside the 14 to 20 GHz band, but the tuning range that the converter must give has moved down with it.

The first layout lost far more. Node by node at tt and vctrl 0.6 V (peak-to-peak differential from 3 to 5 ns, scratch runs of the spectrum deck on the schematic and on the extracted netlists of commit 0dceee3, before the core's own route was widened):

| Node | Schematic | Schematic loop, extracted core | Extracted loop |
|---|---|---|---|
| ep - en (core) | 276 mV | 183 mV | 196 mV |
| xp - xn (bridge inputs) | 260 mV | 172 mV | 170 mV |
| bt - btail (bridge output) | 55 mV | 31 mV | 23 mV |
| gip - gin (gain stage input) | 61 mV | 34.5 mV | 26 mV |
| gcp - gcn (gain stage collectors) | 320 mV | 164 mV | 101 mV |
| outp - outn | 298 mV | 203 mV | 132 mV |

The drawn core alone took the core's swing from 276 to 183 mV, and the bridge's output, which grows faster than linearly with its drive, fell further. Zeroing the 7.7 ohm from each follower emitter to its emitter capacitors in a copy of the extracted netlist raised the core's swing from 195 to 247 mV and the output from 111 to 172 mVppd at tt, on an intermediate version of the layout. Commit 424dbe5 widened that route (the section Layout) and brought the doubled output from 129 to 213 mVppd at tt and from 86 to 162 mVppd at slow_hot. What remains is mostly the wiring on the doubled-rate nodes, about 40 fF on each of bt and btail and 35 fF on gip and gin, which kept the bridge's doubled tone at 0.135 of its input against 0.21 on the schematic and the gain stage at a gain of 3.9 against 5.2.

The bench tails show where more margin could come from. In scratch runs at slow_hot and vctrl 0.6 V on an intermediate version of the extracted loop of commit 0dceee3 (83 mVppd at the design point), more pair tail helped and little else did: 3.0 mA read 137 mVppd and 3.5 mA with vcas 1.0 V below vdd read 168 mVppd, while 2.5 mA of gain stage current, 4 mA of output current, 1.2 mA a follower or 0.1 mA of bridge current each stayed within 7 mVppd of it, and 0.28 mA of bridge current halved the core's swing. A 3.5 mA pair tail puts 1.75 mA through each 1 um load segment, which is rated for 1.2 mA, so the core needs wider loads before it can carry it. The output path therefore needs a re-sizing against its extracted loads, which is left to the next step (review finding L7).

## Spectrum bench

`benches/spectrum.sp` runs on the multivibrator's `sil_loop` since this step. It closes the loop by tying the pair's bases to the opposite collectors on the instance, as the tune bench does, carries the same lumped wiring estimate, feeds the tails from ideal bench sinks and loads each output with 50 ohm behind a 100 pF DC block. vctrl maps to the tails by the sizes file's bench law, stated in the deck:

    each timing tail = itime0 + itime1 * vctrl
    followers, bridge, both gain stages (igain / 2 and isecond / 2 each emitter), the path's followers and the output stage fixed

Until this step it ran on the ring's `sil_loop_ring`, whose figures after extraction are in section Output path after extraction, and the ring no longer has a spectrum bench.

Sign-off supplies vctrl as a parameter. It writes its own `.param` lines ahead of the deck's, and ngspice keeps the last definition, so the deck must not define vctrl itself. The standalone probe adds `.param vdd=3.3 vctrl=0.6`.

The deck runs `op` and then a transient of 8 ns at a 2 ps step (1 ps before commit e1df5a1), without `uic`, which solves the same symmetric operating point again at time zero. ngspice-45 cannot seed a transient from an earlier `op` in one deck (`wric` writes `.ic` lines that are read only when a circuit is parsed, and `snsave`/`snload` need the circuit file), so this is the stored point the bench starts from. A 12 fC kick into cp starts the core. From 3 ns on, the rising zero crossings of the core's own differential voltage v(cp) - v(cn) give the core frequency, and the bench measures only with at least 8 whole periods and 20 mVpp on the core. It prints nothing else otherwise, so sign-off finds the figures missing and fails the run. outp - outn at the 50 ohm nodes is resampled to 4096 points over exactly the whole periods and put through ngspice's `fft` with a Hann window. The line at the core frequency and at twice it are each the largest bin within one bin of the period count and of twice it, so the doubled tone is found from the core's crossings and never as the strongest line. The bench prints:

| Figure | Reading |
|---|---|
| fout_ghz | twice the core frequency |
| half_rate_dbc | line at the core frequency against the line at twice it, printed only when the doubled line is at least 1 mV |
| swing_mvppd | the smaller of twice the doubled line's amplitude and the smallest peak-to-peak over the window's doubled-rate cycles (half core periods, 64 points each) |
| fcore_ghz, core_mvppd | the core's frequency and its peak-to-peak from 3 ns |
| core_2f_dbc | the line at twice the core frequency in the core's own v(cp) - v(cn) against its fundamental, above 0 dB only for a core locked to its doubled tone |

`tests/test_spectrum.py` runs the deck on a stand-in `sil_loop` (`tests/cases/tone_loop.spice`) whose core ports (lp, ln) and outputs are driven by sources of known tones. The readings below were taken on the ring's stand-in before this step, and the cases and their bounds are unchanged. A doubled sine of 100 mV amplitude reads 199.7 mVppd, and a doubled square wave of 200 mVppd reads 200.4 mVppd, where its tone alone reads 252.6. A line at f 6 dB above the line at 2f reads +6.03 dBc, and the reverse -6.01 dBc. fout is twice the core within 0.5% at 7, 9 and 11.5 GHz, and core_mvppd reads four times the stand-in's amplitude on each side within 1%. A core held still, one swinging 18 mVpp, and one at 1.59 GHz (7 periods in the window) print no figures, and a missing cell or a wrong port list fails the run. At a 1 ps step one run on the schematic of `sil_loop_ring` took about 9 CPU-s, and on its extracted loop at a 2 ps step 12 to 14 CPU-s. On the schematic of `sil_loop` at slow_hot and vctrl 1.2 V, where the swing is least, a 2 ps step read 270.8 mVppd and 22.354 GHz against 272.5 mVppd and 22.359 GHz at 1 ps (scratch runs of `build/views/spectrum.sp` at commit bf3f2a6 with the corner's models). At a 2 ps step the 40 mismatch samples took 162 CPU-s, about 4 CPU-s a run (a scratch `signoff sim` of this step under time), against the plan's budget of 20 s. `test_core_second_line` reads a core with a line of known size at twice its frequency, -12.04 and -7.96 dB, within 0.1 dB.

## Bench starts

Until commit bc392f5 the open-loop bench switched the probe and its replica off for the ring's transient by setting their sinks to zero, and the ring's sink off for the driven one. The transient then solved an operating point in which those parts' tail, emitter and bridge nodes were held only by junction leakage and gmin. From ngspice's default first guess, Newton's first steps put a large forward bias on those junctions, the npn13G2's self-heating node overflowed ("The temperature limiting function received NaN"), and on some node orders of the extracted netlist dynamic gmin, true gmin and source stepping all failed ("Transient op failed, timestep too small"). The `op` before it always converged, because every sink was at its full value there. Scratch runs on sign-off's extraction of that day (the netlist as extracted and eight re-orderings of it, with the ring's start alone) showed the pattern. The fully biased operating point converged by plain Newton on all nine. With the probe's sinks at a thousandth it needed gmin stepping on all nine and got there. With them at zero, three of the nine failed, the netlist as extracted among them. KLU is not the cause. With ngspice's default solver three of the nine failed too, though not the same three.

Both transients now start from the fully biased operating point, which is the one that `op` solves. Every sink is a pulse source that holds its full value at time zero, and the sinks of the part that a transient does not need fall to `probe_end` or `ring_end` times their value over the first 100 ps. The bench sets the two with `alterparam` and `reset` before the driven transient. `reset` builds the circuit again, so the bench repeats `option klu` after it and sets the drive afterwards. The probe and the ring share only ideal sources, so neither sees the other's power-down, and the figures are unchanged. At tt, `signoff sim signoff/sil_vco.toml openloop` read a free-running frequency of 7.5386 GHz, a swing of 254.28 mVppd, Einj/E 0.12376 and a margin 0.099326 (commit bc392f5), against 7.5389 GHz, 254.23 mVppd, 0.12376 and 0.099325 with the old deck (commit 1d659d8), and slow_hot and fast_cold read 6.3123 and 9.3442 GHz with margins of 0.0906 and 0.1113, as in the table above. The drive's sines start at 0.125 V and 8 GHz rather than zero, because the probe with its full bias and no drive took its 2 ns start 132 to 152 CPU-s against 5.6 CPU-s driven. One full run of the bench at tt took 16.0 CPU-s, against 23.7 CPU-s for the old deck on the same machine (GNU time, one run each, each on its own extraction of the same layout).

The spectrum bench's transient already starts from its fully biased `op`, and on the nine orders above it reached 2 ns by plain Newton every time, so it keeps its start.

**Start test.** `make start` (`gradient-sizer start`, in `lib/gsizer/start.tcl` and `lib/gsizer/reorder.tcl`) runs after sign-off in CI. It takes sign-off's own run folders at tt, the open-loop run and the spectrum run at vctrl 0.6 V, and makes five re-orderings of each run's netlist from seed 20261223. A re-ordering shuffles the element lines of every subcircuit and renames its inner nets (to `n0`, `n1` and so on, in a shuffled order, with a longer prefix where a kept net starts with n), while ports, ground and the nets that the deck probes or loads by name (such as `xcore_lp`, or `lc` in `x1.xcore.lc`) keep their names. For each `tran` of the run deck it writes a start deck that keeps the circuit and, of the control block, only the lines that set the state the transient starts from (`option`, `op`, `alter` and `alterparam` with literal values, `reset`), then that `tran` cut to 2 ns and the time it reached. A start fails when it does not reach 2 ns, when ngspice reports an error, and also when it needed gmin or source stepping or ngspice's pseudo-transient operating point, since stepping rescued some orders of the same netlist and not others. The test cost 84 CPU-s (14 s on 8 cores) for its 15 starts.

Runs of the start test on the open-loop deck before and after the change, each on its own extraction of the same layout at tt, with seed 20261223 (`gradient-sizer start -orders 20`, whose first five orders are the ones that CI runs):

| Deck | Starts | Stopped short | Reached 2 ns only through stepping | Passed |
|---|---|---|---|---|
| Open-loop bench of commit 1d659d8, ring's start | 20 | 1 | 19 | 0 |
| Open-loop bench of commit 1d659d8, driven start | 20 | 0 | 20 | 0 |
| Open-loop bench of commit bc392f5, ring's start | 20 | 0 | 0 | 20 |
| Open-loop bench of commit bc392f5, driven start | 20 | 0 | 0 | 20 |
| Spectrum bench, unchanged | 20 | 0 | 0 | 20 |

The start deck of the old bench's driven transient keeps the probe off, because the old deck restored the probe's sinks with values that it computed in the run, which the start deck leaves out. On the five orders that CI runs, the old deck fails all ten of its starts and the new one passes all fifteen.

## Bridge fault

The bridge_emitter_size fault gives one bridge diode (QB1, top p side) a different emitter count from its three twins. Its patch (`tests/faults/bridge_emitter_size.patch`) sets `unit {Nx 2}` on QB1's entry in `sizes/sil_vco.tcl` and carries the matching line of `cells/sil_loop.spice`, as a re-sized commit would. Its build is `make views`, and sign-off judges the half_rate row on the copy. Until this step the patch was on the ring's loop, where the layout tiled the two-emitter diode and sign-off judged the copy's extraction. `sil_loop` is not drawn yet, so the row is judged on its schematic.

The count comes from `make study-bridge` at commit 804cd10, which runs the spectrum bench on the schematic of `sil_loop` at every corner and vctrl point with QB1 at each emitter count. The worst of the nine points for each count:

| QB1 emitters | Worst half_rate | At |
|---|---|---|
| 1 (as sized) | -90.8 dBc | fast_cold, vctrl 1.2 V |
| 2 | -11.3 dBc | slow_hot, vctrl 1.2 V |
| 3 | -5.5 dBc | slow_hot, vctrl 1.2 V |
| 4 | -1.5 dBc | slow_hot, vctrl 1.2 V |
| 6 | +5.0 dBc | slow_hot, vctrl 1.2 V |
| 10 | +15.3 dBc | slow_hot, vctrl 1.2 V |

Two emitters already miss the -20 dBc limit by 8.7 dB (slow_hot, vctrl 1.2 V), so Nx 2 stays the smallest count that misses the row by 3 dB. The sweep of the ring's bridge at commit 28df172 (`make study-bridge`) read -12.5 dBc for Nx 2, and its table is in the history of this file.

## Rules for parts still to come

**Crossings.** Besides the corners of the specification, the crossings run slow and cold, fast and hot, slow_hot and fast_cold at both 3.135 V and 3.465 V, and passives wcs against HBT bcs and the reverse. Each crossing runs the tuning bench and also the spectrum bench at vctrl 0, 0.6 and 1.2 V, since a lower supply lowers both the supply-derived bias and the headroom and so the top frequency and the swing. On the multivibrator's schematic, runs of the spectrum bench already miss there. Slow and cold, and passives wcs against HBT bcs at -40 C, leave the band's top under 20 GHz, and passives bcs against HBT wcs at 85 C leaves the swing under 200 mVppd at vctrl 1.2 V. With passives wcs against HBT bcs at -40 C the path's follower QF1 passes 1.5 V of VCE while the oscillation builds up. The tune bench reads VCE only after 1.5 ns and may miss such a peak, so the crossings must read VCE from the start.

## Layout

Only the ring is drawn. Sign-off lists the multivibrator's `sil_core` and `sil_loop` without a layout until the loop is redrawn with its core, and judges them on the schematic.

The layout of `sil_core_ring` is 92.7 um by 28.8 um (2674 um2, 194.5 fF of extracted wiring since commit 424dbe5), mirror-symmetric about the vertical axis. The leaf cell `core_half` holds the p side, and the top cell places it twice, the second copy flipped, and joins tail, vcas, vcc and vss across the axis. The transistors sit in one row with the pair's four units next to the axis, then the cascode, a block of resistor segments and the follower. The MIM units lie in two rows above (the follower collector bypass, the load capacitors and the follower emitter capacitors) and a row below (the vcas bypass and the follower base capacitor), with the bottom plates joined on Metal5 and the top plates on TopMetal1. The collector bypass and the load capacitors share one vcc plate on Metal5. A ptap1 under each transistor ties the substrate to vss. The re-sized core (four follower base segments, two collector segments, the collector bypass and ten emitter units a side) added the upper MIM row, 5.8 um, and its route from each follower emitter to the emitter capacitors runs about 23 um over the vcc bus. Until commit 424dbe5 that route went through single via stacks and had about 7.6 ohm, and the core's vcc reached its bypass plate through 8.7 ohm. In the extracted loop this cost about a quarter of the core's swing and 39 to 47% of the doubled output (tt and slow_hot, vctrl 0.6 V). The route now runs on Metal3 and Metal4 in parallel, 3.35 um tall with via arrays along it, and joins the capacitors' plate along its whole bottom edge through a TopMetal1 strip, about 0.3 ohm in all, and the vcc stack is four times as wide (2.2 ohm). This added about 50 fF of wiring. The follower base still reaches its capacitor through about 20 ohm and vcas its bypass through about 14.5 ohm, both through the same small via stacks. The sizes of `sil_core_ring` are fixed by this drawing, so a sizes file with other core counts fails its LVS.

Every wire and via array that carries DC is sized for the kit's maximum current densities (SG13G2 process specification, section 2.15: 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 0.4 mA a via) at tuning currents of up to 1.5 mA a side in the pair and 1.5 mA a follower, with at least 20% to spare. The rppd unit is the exception. At 1 um wide it is rated for 1.2 mA (section 2.8), which the loads and collector resistors meet at the 1 mA design point but not at 1.5 mA, so a tuning range that runs a side above 1.2 mA needs two segments in parallel or a wider unit. The contact bars inside the kit's device cells carry the full branch current and are left as the PCells draw them.

`sil_loop_ring` is tiled by `layout/tile.tcl` from `sizes/sil_vco_ring.tcl`, around the core at the bottom of the cell, and is 92.7 um wide (12590 um2 and 567 fF of extracted wiring, the core included, from `bash .ci/run` at commit 1a88323). Above the core come the bridge input capacitors (CX, eight by two units a side), then the bridge at the axis with QB1 and QB2 in the upper row and QB3 and QB4 below, each half mirrored, and the ladder diodes just outside it. RX sits beyond the ladder diodes, and bm joins across the axis under the bridge. Over the bridge lie the ladder's resistors, with their bt and btail ends 10 um either side of the axis and RT centred between them. The gain stage's coupling capacitors (CG) follow directly, with the gain pair between them and RE centred below it, then the output stage, its loads and, on top, the emitter bypass CE centred over the two gtail tracks.

The routing is where symmetry is won or lost. Nets run on vertical Metal4 tracks in a channel at the axis. vcc is 3 um wide on the axis, btail has a track on each side of it at 4.3 um, and xp and xn run at 5.9 um, so bt and btail see xp and xn equally (1.48 against 1.46 fF and 2.71 against 2.73 fF extracted). Above the bridge no net at the core frequency runs any more. The first tiling (commit fa7f49c) had bt's track beside xp and btail's beside xn, and its extracted loop read -13.7 dBc of half-rate tone without any mismatch (review finding L1). The balanced channel reads -52 dBc.

The tiler places every unit of the bridge, ladder, gain and output devices from the sizes file. The bridge and ladder diodes take the leaf `diode_N` for an emitter count N of 1 to 4, so a sizes file with `unit {Nx 2}` on QB1 (the bridge fault) draws a two-emitter diode there and still passes LVS. Resistor strings and MIM arrays are leaves drawn for their unit count (`res_N`, `cap_N`), and the tiler checks that each holds exactly the sizes file's count. The leaves are written by `layout/leaves.tcl` over the kit's device cells, which reproduces the committed .mag files except for their timestamps. The tiler stops with a one-line reason and no GDS on a missing sizes file, sizes entry, leaf or device cell, on an emitter count it has no leaf for, on a leaf that holds another count than the sizes file asks, and on p and n devices of unequal counts. `tests/layout/test_layout_tile.py` holds each of these except the missing device cell.

Each unit device is written from the kit's PCell by `layout/devices.py` into `build/devices/`, read into Magic read-only by `layout/assemble.tcl`, and the GDS goes through `layout/add_extblock.py`, which adds EXTBlock over any rppd body that lacks it. The pair is mirrored but not interleaved, so a gradient across the row shows up as pair offset. That is left for the mismatch runs to judge.

## CI time

`bash .ci/run` on a clean clone with an empty HOME took 236 s on all 8 cores at commit d443b4d, of which `signoff run` and the figure checks took 102 s and the start test 14 s. Held to two cores (`taskset -c 6,7`) at commit fcac430 it took 445 s, with 300 s in `signoff run` and the figure checks and 36 s in the start test. The tests and `make views` take about 2 minutes of the rest. At commit 2dd665b, before the change of the open-loop bench's start, the two-core run took 572 s with 462 s in `signoff run`. With the multivibrator and the tune bench, `bash .ci/run` on a clean clone with an empty HOME took 389 s on 8 cores at commit e788082, of which `make test` and `make views` took about 4 minutes of wall time, mostly because the multivibrator's sizing tests run the sizer's loop at every corner, `signoff run` and the figure checks 131 s and the start test 14 s. No two-core run was made at that commit. With the new output path, the spectrum bench on the schematic of `sil_loop` and the current check, it took 374 s on 8 cores at commit dfdd9af, of which `signoff run` and the figure checks took 151 s, `make currents` 1 s and the start test 18 s. No two-core run was made at that commit either. With half_rate_mc judged at three corners it took 471 s on 8 cores at commit 6b1e52b, of which `signoff run` and the figure checks took 190 s and the start test 20 s.

The CPU time of one run, each deck rerun alone under GNU time from sign-off's own run folder, against the plan's budgets:

| Item | Runs in CI | CPU a run | CPU-min in CI | Budget |
|---|---|---|---|---|
| openloop | 3 corners | 17.8 to 21.3 s (commit d443b4d, three runs at a time) | 1.0 | 1.5 |
| spectrum | 9 points, and 40 samples at each of the 3 corners, on the schematic of `sil_loop` | about 4 s (162 CPU-s for the 40 samples at tt, a scratch `signoff sim` on a snapshot of this step's netlists a few minutes before commit 804cd10) | about 8.6 | 16.5 |
| current check | 15 operating points | under 1 s | under 0.3 | none set |
| start test | 5 re-orderings, 3 starts each | 3 to 7 s, 84 s in all (commit 16d9ef8) | 1.4 | 1 |
| tune | 3 corners on the schematic of `sil_loop` | 64 s at tt (commit d6fbd16, standalone) | 3.2 | 9 |
| sizing of the multivibrator | 2 in `make test` (`mv-size-1`, `cli-make-size-clean` twice), 1 refused | about 65 CPU-s each | about 4 | part of the 10 for tests |

The open-loop bench is now under its budget. Its closed ring runs in the same circuit as the probe and its replica, three times the netlist of the spectrum bench, and the probe at a thousandth of its bias costs little while the ring runs. Until commit bc392f5 the probe's sinks were set to zero for the ring instead, which took 38 to 44 CPU-s a run (commit 2dd665b), and with the probe fully biased the run at tt took 171 CPU-s (commit 424dbe5). The start test is 0.4 CPU-min over the plan's line for it, but the benches' savings leave the whole inside the plan's total. A 1 ps step in the spectrum bench took 26 to 37 CPU-s a run, and the 2 ps step halves that with figures within 0.7%.
