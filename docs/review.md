# Review table

Each finding of the design review of the plan is listed with the test or run that answers it. Where that part is not built yet, the row names the step of the plan that will answer it, and the finding stays open until then.

| ID | Finding | Answered by | State |
|---|---|---|---|
| R1 | Fault builds ran `make`, which re-ran the sizer and a nested sign-off | `make views` builds the layout from committed sources only, with no simulation. The faults check in CI answers it once the first `[[fault]]` entry exists (plan steps 3 to 5) | open |
| R2 | CI time did not close on 2 cores | The wall time of `.ci/run` and of `signoff run` is recorded in `docs/design.md` (CI time). The open-loop bench takes 4 to 8 CPU-s a corner on the extracted core with KLU, against its budget of 30 s. The CPU-minute budget is checked as each bench is added | partly answered |
| R3 | The sizer's lock refusal turned a stretch row into a gate | `tests/sizer/lock.test` holds the verdict at margins of 0.99 and 1.01 with and without the refusal, and `cli-lock-1` in `tests/sizer/cli.test` shows `-require-lock` refusing an unknown margin only after the sizes file is written. Without the option the sizer always writes its outputs | answered; the margin itself waits for the bridge |
| R4 | An unlocked core could pass half_rate falsely | Spectrum bench known-signal case with the line at f 6 dB above 2f, which must read +6 dBc (plan step 3) | open |
| R5 | A non-oscillating run stopped the sizer, and a dead step could read 0 GHz | The open-loop bench prints no ring figures for a ring that dies out or has not settled (`tests/test_openloop.py`, gains 4, 7 and 9). The sizer refuses a first cut with no predicted 180 degree point. The refinement test (plan step 6) and the tuning bench test on a dead step (plan step 3) follow | partly answered |
| R6 | The bridge fault with Nx = 2 was too small to be caught | The recorded schematic sweep of Nx 2 to 10 and the fault in CI (plan step 3) | open |
| R7 | The sizer's simulation count exceeded its budget | A timed `make size` run recorded in the docs (plan step 6) | open |
| R8 | One tuning ratio for every tail broke the follower tails' VCE window | The first cut checks every device's VCE window at both supply, temperature and vctrl ends and names each device that leaves it. `cli-window-1` in `tests/sizer/cli.test` sizes a target whose pair tail device falls under 0.4 V when cold and checks that it is named; `core-summary-1` and `core-summary-2` in `tests/sizer/core.test` pick the worst rows in either order and list rows just past either end | answered |
| R9 | VCE and lv stress were never seen at 3.465 V | The crossings study (plan step 9) | open |
| R10 | The open-loop probe could not break the loop in the flat block | `sil_core` brings the feedback out as ports (`inp`, `inn`, `ep`, `en`), and the open-loop bench breaks the loop there. It is a `[[bench]]` of `signoff run` on the extracted `sil_core` at every corner. The `sil_loop` cell follows (plan step 3) | partly answered |
| R11 | A solid Metal1 shield breaks the slit rule | Shield check tests and DRC in sign-off (plan step 5) | open |
| R12 | `[[rebuilt]]` had no separate built copy | `make views` writes `build/views/sil_core.spice` and `build/views/benches/openloop.sp` from `sizes/sil_vco.tcl` with no simulation, and two `[[rebuilt]]` entries hold `cells/sil_core.spice` and `benches/openloop.sp` equal to them in `signoff run` | answered |

## Second review of the plan

These cases were found by reading the plan and the specification. Neither part they concern exists yet, so nothing was simulated for them.

| ID | Case | Rule taken into the design | Answered by | State |
|---|---|---|---|---|
| S1 | A tuning curve that turns over (13.5 GHz at 0 V, 20.5 GHz at 0.9 V, 18.5 GHz at 1.2 V) passes fout_low, fout_high and tuning_gap, yet turns a PLL's feedback positive above 0.9 V | Frequency rises with vctrl over the whole control range. The tuning bench prints its smallest signed step (`min_step_ghz`), and a project row holds it above zero at every corner | `tests/test_plan_cases.py::test_tune_sense`, a listed miss until the tuning bench and the row exist | not built yet |
| S2 | The crossings leave out slow_hot at 3.135 V and never measure swing off 3.3 V, where a design that just meets 20 GHz and 200 mVppd at 3.3 V can miss both | The crossings add slow_hot and fast_cold at 3.135 V, and each crossing runs the spectrum bench at vctrl 0, 0.6 and 1.2 V as well as the tuning bench | The crossings study, listed as `unbuilt:study:crossings` with this rule in its reason | not built yet |

## Found while building the sizer

These came out of the sizer's first cut and the open-loop runs of the core (docs/design.md, "The sizer", and docs/lock-study.md).

| ID | Severity | Failing case | Fix, or why none yet | Answered by |
|---|---|---|---|---|
| T1 | high | The core alone breaks the vce_peak row at its followers: 1.524 V at tt on the schematic and 1.512 V at slow_hot after extraction, in the free-running ring with bench tails | None yet. It is review finding O1 of the output path, whose fix (a MIM across the follower's collector resistor, or a common-base device) comes with that issue | `vce_follower_peak` of the open-loop bench, printed by CI at every corner; the sizer's window check names the followers |
| T2 | medium | The first cut tunes the followers over the square of the band's ratio, 0.70 to 1.43 mA, but its model moves the 180 degree point only from 10.20 to 11.07 GHz over that range | None yet. The tuning design is left to the bias issue, with the converter | The sizer's printed 180 degree points at the vctrl ends |
| T3 | medium | The predicted ring swing is a third low (254 against 385 mVppd at tt), so the window check reads the follower's peak VCE about 0.05 V low | None yet. The describing function of the tanh pair alone does not capture the amplitude | `cli-compare-1` in `tests/sizer/cli.test`, which holds the swing within 40% and the peak within 0.1 V of the simulated probe |
| T4 | medium | The first cut misses other targets' frequencies: 9.9 GHz for an 8.5 GHz core and 10.4 GHz for a 12 GHz core | None yet. The refinement step of the plan moves the sizes to the target from the predicted figures | docs/lock-study.md |
