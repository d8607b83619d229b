# Lock study

The core locks to the bridge's doubled tone when Adler's condition Einj/E > 2Q holds, with Q = (w0/2)|dphi/dw| taken from the open loop at its 180 degree point. The sizer predicts Q and the 180 degree frequency from its own small-signal model (the design notes, section The sizer), and the open-loop bench measures them in ngspice. Einj/E needs the bridge, which is not built yet, so this study compares only Q, the 180 degree frequency and the loop gain. The sizer reports Einj/E and the margin as not available.

## Runs

Three targets were sized and simulated by `make study` at commit fe9252c. It runs `bin/gradient-sizer size` on each target (sizes in `build/study/NAME/sizes.tcl`), writes its views, and runs the probe `build/study/NAME/openloop.sp` in ngspice on the schematic at tt, 27 C and 3.3 V. The extracted figures are those of `bash .ci/run` on a clean clone at the same commit, read from the sign-off's own open-loop runs at tt. Only the default target is drawn, so only it has extracted figures.

| Target | Output band | Core branch | First cut |
|---|---|---|---|
| `targets/sil_vco.tcl` (default) | 14 to 20 GHz | 4.0 mA | the drawn core |
| `targets/sil_vco_12g.tcl` | 12 to 17 GHz | 4.0 mA | 7 MIM units at each follower emitter and 9 at vcas, the rest as drawn |
| `targets/sil_vco_24g.tcl` | 17 to 24 GHz | 5.0 mA | 2.5 mA tail, five pair units a side, two-unit follower base and collector resistors, 7 emitter MIM units, vcas 2.5 V |

## Results

| Target | Top core frequency | f180 predicted | f180 schematic | f180 extracted | Q predicted | Q schematic | Q extracted | Loop gain at 180, predicted | schematic | extracted |
|---|---|---|---|---|---|---|---|---|---|---|
| sil_vco | 10.0 GHz | 10.67 GHz | 10.36 GHz | 9.69 GHz | 0.713 | 0.726 | 0.665 | 6.41 dB | 6.71 dB | 5.29 dB |
| sil_vco_12g | 8.5 GHz | 10.16 GHz | 9.88 GHz | | 0.712 | 0.724 | | 6.66 dB | 6.95 dB | |
| sil_vco_24g | 12.0 GHz | 10.69 GHz | 10.38 GHz | | 0.705 | 0.712 | | 8.96 dB | 9.23 dB | |

Against the schematic, the prediction is 2.9 to 3.0% high in frequency, 1.0 to 1.8% low in Q and 0.27 to 0.30 dB low in loop gain at every target, and the low-frequency gain agrees within 0.05 dB (25.09 against 25.08 dB, 27.03 against 27.02 dB). The offset is the same at all three, so it comes from the model and not from the targets. The extracted core crosses 6.5% lower with an 8% lower Q, because the sizer's model has no wiring and the extraction adds 115 fF over the cell. Against the extracted core the prediction is therefore 10% high in frequency and 7% high in Q.

The first cut misses the two other targets' frequencies while the prediction tracks the simulation. The 12 GHz target wants a core at 8.5 GHz and gets 9.9 GHz, and the 24 GHz target wants 12 GHz and gets 10.4 GHz, because the pole rules move the capacitors by whole units and the follower's inductive output sets much of the phase. The refinement step of the plan will move the sizes to the target from the predicted figures.

Q stays between 0.70 and 0.73 over all three targets, so at the schematic's Q the bridge must deliver Einj/E above about 1.45 for a lock, and above 1.33 at the extracted Q. The reference design reports Q near 1 and Einj/E near 3 ("A high speed SiGe VCO based on self injection locking scheme", sections 2 and 3).

The predicted ring swing is low: 254, 263 and 355 mVppd against 385, 392 and 419 mVppd simulated. The follower's peak VCE in the ring is predicted at 1.470, 1.500 and 1.752 V against 1.524, 1.538 and 1.732 V simulated.

## Not done

These figures are those of the first core, at commit fe9252c. The core was re-sized at commit 75cde5d for the output path (the design notes, section First cut), and its predicted against simulated open loop at the default target is in the design notes, section The sizer. The study has not been run again for the other two targets. Einj/E and the margin are not measured or predicted. The bridge now exists in `sil_loop`, but the open-loop probe still runs on `sil_core`, and the sizer has no model of the bridge's injection. Whether the core locks waits for the probe on `sil_loop`. The sizer predicts at tt and its target's nominal temperature only, so the sign-off's slow_hot and fast_cold figures (the design notes, section Simulated core) have no prediction beside them. The two other targets are not drawn, so they have no extracted figures.
