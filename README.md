# gradient sizer

gradient sizer sizes an inductorless SiGe VCO on IHP SG13G2 from a target, and this repository holds the block it produces. The block's core is an emitter-coupled multivibrator built from npn13G2, rppd and MIM units, whose four-diode bridge doubler rectifies the core's two phases, so a core at half the output's rate gives the doubled output of 14 to 20 GHz (on the schematic the multivibrator's doubled output tunes from 10.2 to 12.8 GHz at the bottom to 21.6 to 22.6 GHz at the top over the three sign-off corners, with 271 mVppd or more into 50 ohm a side, while at slow and cold the top falls short of 20 GHz). The reference design's single-stage ring (a cascode pair with rppd loads and emitter followers) is kept as the sizer's second core, drawn as `sil_loop_ring`, for the lock analysis, because its RC timing cannot cover the band at every corner. The design aims for the core to lock to its own doubled tone (self-injection lock), but the present diode bridge falls far short of Adler's condition (`doc/lock-study.md`), so the doubled output comes from rectification alone. The sizer is a Tcl program that sets the npn13G2 bias currents, the rppd loads, the bridge ladder and the output path's stages (the tail mirrors and their sg13_lv bias are not sized yet), checks Adler's lock condition, writes ngspice netlists and benches, and tiles drawn Magic leaf cells into the layout.

The design and its numbers are in `doc/design.md`, the comparison of predicted and simulated open-loop figures in `doc/lock-study.md`, and the findings of the design reviews with their severity and what covers each in `doc/design_review.rst`.

## Use

    make          # sizes the default target, builds the views and runs the sign-off
    make size     # bin/gradient-sizer size: sizes/sil_vco_ring.tcl from targets/sil_vco_ring.tcl (the ring),
                  # then sizes/sil_vco.tcl from targets/sil_vco.tcl (the multivibrator)
    make views    # netlists, benches and layout from the committed sizes file, with no simulation
    make signoff  # signoff run signoff/sil_vco.toml
    make start    # each bench's transient starts on five re-orderings of sign-off's extraction at tt
    make currents # every rppd's DC current against the kit's rating, at each bench's operating point and corner
    make test     # the project's own tests, ending with a line "N passed, N failed"
    make study    # the lock study's runs: three targets, predicted against simulated
    make study-bridge  # one bridge diode's emitter count against the half_rate row, on the schematic
    make study-ring-band  # the ring's band from the tune bench on its extracted loop, at every corner

`bin/gradient-sizer -help` lists the sizer's commands and options. A target names its core (`core multivibrator` or `core ring`). `size` prints each step and writes the sizes file, whose first line names the target and the commit. For the multivibrator it takes the first cut from hand equations, fits the period law T = a / I + b to short runs of the loop at every corner, sets the timing currents so the band's ends lie 7% beyond the target's at every corner, prints the predicted band against the target and names an end that misses, and reads every HBT's VCE and every tail's collector at both supply and vctrl ends. For the ring it predicts the open loop and the lock condition. A run that changes no size leaves the file as it is, first line included. It exits non-zero with a one-line reason on a missing, garbled or infeasible target (a refusal names a row of the target or a physical reason, and the sizer's own aims only warn) or a failed simulation, and then writes nothing. With `-require-lock` it also exits non-zero, after writing, when the ring's lock margin is below 1 or not known.

`views` writes each core's netlists and benches into `build/views/`: for the multivibrator `sil_core.spice`, `sil_loop.spice`, the tune bench `benches/tune.sp` (41 vctrl steps, with the lumped wiring estimate and a VCE probe of every HBT) and the spectrum bench `benches/spectrum.sp`, for the ring `sil_core_ring.spice`, `sil_loop_ring.spice` and the open-loop bench, each with a probe that runs alone in ngspice. `make views` also writes the ring's layouts `build/views/sil_core_ring.gds` and `build/views/sil_loop_ring.gds`, which `layout/tile.tcl` tiles from the leaf cells in `layout/leaf/`. The multivibrator's loop is not drawn yet, so sign-off runs the tune and spectrum benches on its schematic. The committed copies in `cells/` and `benches/` must equal what `views` writes, which sign-off checks. CI builds from the committed sizes files and never re-sizes. After sign-off it requires every open-loop figure of the ring's extracted loop and every spectrum and tune figure of the multivibrator's schematic at every corner and point (`gradient-sizer figures`), `make currents` holds every rppd to its rating, and `make start` runs each transient of the open-loop and spectrum runs at tt alone, 2 ns long, on five re-orderings of those runs' netlists (the ring's extraction and the multivibrator's schematic). A start fails when it stops short, reports an error, or needs gmin or source stepping or a pseudo-transient operating point.

## Tools

The flow needs ngspice, Magic, KLayout, netgen, tclsh 8.6 with tcllib, python3 with pytest and docutils, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. `signoff` is the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on the open list, `signoff/pending`, which CI prints.

The specification is `signoff/sil_vco.limits.toml`, a locked copy that the project never edits.
