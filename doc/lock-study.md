# Lock study

The core locks to the bridge's doubled tone when Adler's condition Einj/E > 2Q holds, with Q = (w0/2)|dphi/dw| taken from the open loop at its 180 degree point. Here E is the f0 line of the core's differential output v(ep) - v(en), where the bridge joins the core through its coupling capacitors, and Einj is the 2f0 line of the bridge's differential output v(bt) - v(btail). The sizer predicts both from its own models, and the open-loop bench measures both in ngspice on `sil_loop`. This study sets them side by side at the default target and at two others.

## How the figures are made

**Predicted.** Q and the 180 degree frequency come from the sizer's small-signal half circuit of the core (the design notes, section The sizer), which leaves out the bridge's load on the follower emitters. Einj/E comes from its translinear model of the bridge, driven by the predicted ring amplitude. With constant top and bottom currents the bridge output is v(bt) - v(btail) = const - 2 VT ln(2 cosh(e cos(theta)/VT)), with e = E/2 on each input. The model leaves out the coupling capacitors, the diodes' capacitance and every load on bt and btail, and it can never exceed 4/(3 pi) = 0.424.

**Simulated.** `benches/openloop.sp` breaks the loop of `sil_loop` at the pair's bases, with a replica pair input on the follower emitters, and reads Q and f180 from an ac analysis. A closed `sil_loop` ring in the same deck runs 4 ns from its symmetric operating point and gives the core's own amplitude and frequency. The broken loop is then driven at f180 with a differential sine of the ring's own f0 line, and E and Einj are read from 1 ns over whole periods by correlation with the known frequency. The bench prints `einj_ratio`, `lock_margin` = einj_ratio / (2 q), `cm_2f_ratio` (the 2f0 line of v(ep) + v(en) over E, which is how much of the doubled tone actually reaches the core), and `einj_ratio_ring`, the same reading on the closed ring at its own frequency. The deck fails, and prints no figure, when the open loop has no 180 degree crossing below 200 GHz, when the ring does not settle, or when the doubled line is under 1 mV.

**Second simulation.** `benches/study/bridge_alone.sp` holds the core still and drives ep and en with ideal sines of known amplitude through 1 uF. At tt on the schematic (commit c496885), at the bench's own drive (0.1181 V at 9.790 GHz) it reads Einj/E = 0.1849 against the bench's 0.1818, and at the ring's line (0.1367 V at 8.995 GHz) 0.1970 against 0.1943. The bench and the second simulation agree within 1.7%.

**Tests.** `tests/sizer/lock.test` holds the translinear model to hand calculations at four drives, and `tests/test_openloop.py` holds the bench's readings on a stand-in loop whose bridge is k |v(ep) - v(en)| (a 2f line of 4k/(3 pi) times the drive) within 2%, with margins of 0.97 and 1.03 on the right side of 1.

## Runs

The schematic figures of the three targets come from `make study` at commit 3316f16, which sizes each target (`bin/gradient-sizer size`), writes its views and runs the open-loop probe at tt, 27 C and 3.3 V. The slow_hot and fast_cold schematic figures of the default target come from `signoff sim` of the open-loop bench with `--schematic` at the same commit. The extracted figures are those of sign-off's own open-loop runs in `bash .ci/run` on a clean clone at commit 424dbe5, on the layout of the design notes, section Layout (parasitics "rc"). Only the default target is drawn, so only it has extracted figures.

| Target | Output band | Core branch |
|---|---|---|
| `targets/sil_vco.tcl` (default) | 14 to 20 GHz | 4.0 mA |
| `targets/sil_vco_12g.tcl` | 12 to 17 GHz | 4.0 mA |
| `targets/sil_vco_24g.tcl` | 17 to 24 GHz | 5.0 mA |

## Results at tt

| Target | Q predicted | Q schematic | Q extracted | f180 predicted | f180 schematic | f180 extracted | Einj/E predicted | Einj/E schematic | Einj/E extracted | Margin predicted | Margin schematic | Margin extracted |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sil_vco | 0.640 | 0.644 | 0.623 | 9.39 GHz | 9.79 GHz | 8.16 GHz | 0.345 | 0.182 | 0.124 | 0.270 | 0.141 | 0.099 |
| sil_vco_12g | 0.640 | 0.655 | | 8.53 GHz | 8.70 GHz | | 0.345 | 0.166 | | 0.270 | 0.127 | |
| sil_vco_24g | 0.632 | 0.643 | | 10.55 GHz | 10.79 GHz | | 0.360 | 0.157 | | 0.285 | 0.122 | |
| Reference design | about 1 | | | | | | about 3 | | | about 1.5 | | |

The reference design's figures are those it reports ("A high speed SiGe VCO based on self injection locking scheme", section 2): a Q close to one from the phase slope, and a doubler output of nearly three times the oscillator's amplitude. Its margin of 1.5 follows from those two.

At the other corners on the schematic, the default target reads Q 0.655, f180 7.94 GHz, Einj/E 0.167 and a margin of 0.127 at slow_hot, and Q 0.627, f180 12.58 GHz, Einj/E 0.200 and a margin of 0.160 at fast_cold. After extraction it reads Q 0.634, f180 6.72 GHz, Einj/E 0.115 and a margin of 0.091 at slow_hot, and Q 0.604, f180 10.31 GHz, Einj/E 0.134 and a margin of 0.111 at fast_cold.

## What the figures say

Q is predicted within 2.5% at all three targets, even though the half circuit leaves out the bridge. The simulated 180 degree point lies 2.0 to 4.3% above the prediction and the loop gain there 1.7 to 2.5 dB below it (3.52 against 6.00 dB at the default target), because the bridge loads the follower emitters and the sizer does not see it (review finding L3).

Einj/E is predicted about twice too high (0.345 against 0.182). The translinear model evaluated at the amplitude the bench actually drives (0.118 V) still gives 0.344, so the gap is not the amplitude but what the model leaves out: the feed resistor, the two ladder arms across bt and btail, the gain stage's coupling capacitors and the diodes' own capacitance, which together take about half of the bridge's doubled tone.

No target comes near a lock. The measured margin is 0.12 to 0.16 on the schematic and 0.09 to 0.11 after extraction, where the ratio falls by a further 32% with the wiring on bt and btail, and even the ideal bridge cannot pass 0.424 / (2 x 0.64) = 0.33, because a diode bridge has no gain. The reference design reached an Einj/E near 3 because its bridge devices also work as differential pairs and amplify the core's signal (section 2). Only 0.12 of the core's amplitude comes back as a common-mode doubled tone at the follower emitters (cm_2f_ratio), which is the only path the bridge has into our core.

The closed loop confirms it. The spectrum bench prints `core_2f_dbc`, the doubled-rate line of the core's own differential voltage against its fundamental. A core locked to its doubled tone would read above 0 dB there. On the extracted loop it reads -75.9 to -86.1 dBc at every corner and vctrl point (`bash .ci/run` at commit 424dbe5). So the core runs at its own rate, the bridge doubles it by rectification alone, and the half-rate rows rest on symmetry and matching, as the plan's risks foresaw.

## Not done

The sizer predicts at tt and the target's nominal temperature only, so the slow_hot and fast_cold figures have no prediction beside them. The two other targets are not drawn, because the tiler's leaf cells and the core's half cell hold the default target's counts, so they have no extracted figures. Nothing here tries to make the core lock. A bridge with gain, or a path that feeds the doubled tone into the pair's tail, would change the architecture and needs its own review first (review finding L2).

## The multivibrator

The block's core is now the emitter-coupled multivibrator (the design notes, section The multivibrator core), and its lock has not been measured yet. Its loop does not invert at DC, so its open-loop probe must read Q at the 0 or 360 degree crossing rather than at 180 degrees, and the open-loop bench still probes only the ring (`sil_loop_ring`), whose figures above stand. Setting both cores side by side waits for a probe of the multivibrator's `sil_loop`, which already brings out its pair's bases (bp, bn) apart from its collectors (lp, ln) so that the loop can be broken there.
