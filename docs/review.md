# Review table

Each finding of the design review of the plan is listed with the test or run that answers it. Where that part is not built yet, the row names the step of the plan that will answer it, and the finding stays open until then.

| ID | Finding | Answered by | State |
|---|---|---|---|
| R1 | Fault builds ran `make`, which re-ran the sizer and a nested sign-off | `make views` builds the layout from committed sources only, with no simulation. The faults check in CI answers it once the first `[[fault]]` entry exists (plan steps 3 to 5) | open |
| R2 | CI time did not close on 2 cores | The wall time of `.ci/run` and of `signoff run` is recorded in `docs/design.md` (CI time). The CPU-minute budget is checked as each bench is added | partly answered |
| R3 | The sizer's lock refusal turned a stretch row into a gate | Sizer tests at margins 0.99 and 1.01 with and without `-require-lock` (plan step 2) | open |
| R4 | An unlocked core could pass half_rate falsely | Spectrum bench known-signal case with the line at f 6 dB above 2f, which must read +6 dBc (plan step 3) | open |
| R5 | A non-oscillating run stopped the sizer, and a dead step could read 0 GHz | Sizer test on a point that does not oscillate (plan step 6) and tuning bench test on a dead step (plan step 3) | open |
| R6 | The bridge fault with Nx = 2 was too small to be caught | The recorded schematic sweep of Nx 2 to 10 and the fault in CI (plan step 3) | open |
| R7 | The sizer's simulation count exceeded its budget | A timed `make size` run recorded in the docs (plan step 6) | open |
| R8 | One tuning ratio for every tail broke the follower tails' VCE window | First-cut test with a tail outside its window (plan step 2) | open |
| R9 | VCE and lv stress were never seen at 3.465 V | The crossings study (plan step 9) | open |
| R10 | The open-loop probe could not break the loop in the flat block | `sil_core` brings the feedback out as ports (`inp`, `inn`, `ep`, `en`), and `benches/openloop.sp` breaks the loop there on the schematic. The `sil_loop` cell and the openloop bench in sign-off follow (plan steps 2 and 3) | partly answered |
| R11 | A solid Metal1 shield breaks the slit rule | Shield check tests and DRC in sign-off (plan step 5) | open |
| R12 | `[[rebuilt]]` had no separate built copy | `[[rebuilt]]` in sign-off once `make views` writes the netlists (plan step 2) | open |

## Second review of the plan

These cases were found by reading the plan and the specification. Neither part they concern exists yet, so nothing was simulated for them.

| ID | Case | Rule taken into the design | Answered by | State |
|---|---|---|---|---|
| S1 | A tuning curve that turns over (13.5 GHz at 0 V, 20.5 GHz at 0.9 V, 18.5 GHz at 1.2 V) passes fout_low, fout_high and tuning_gap, yet turns a PLL's feedback positive above 0.9 V | Frequency rises with vctrl over the whole control range. The tuning bench prints its smallest signed step (`min_step_ghz`), and a project row holds it above zero at every corner | `tests/test_plan_cases.py::test_tune_sense`, a listed miss until the tuning bench and the row exist | not built yet |
| S2 | The crossings leave out slow_hot at 3.135 V and never measure swing off 3.3 V, where a design that just meets 20 GHz and 200 mVppd at 3.3 V can miss both | The crossings add slow_hot and fast_cold at 3.135 V, and each crossing runs the spectrum bench at vctrl 0, 0.6 and 1.2 V as well as the tuning bench | The crossings study, listed as `unbuilt:study:crossings` with this rule in its reason | not built yet |
