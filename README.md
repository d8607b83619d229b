# gradient sizer

gradient sizer sizes an inductorless SiGe VCO on IHP SG13G2 from a target, and this repository holds the block it produces. The block is a single-stage ring (a cascode pair with rppd loads and emitter followers) whose four-diode bridge doubler rectifies the core's two phases, so a core running at 7 to 10 GHz gives a doubled output of 14 to 20 GHz. The design aims for the core to lock to its own doubled tone (self-injection lock), but the present diode bridge falls far short of Adler's condition (`doc/lock-study.md`), so the doubled output comes from rectification alone. The sizer is a Tcl program that sets the npn13G2 bias currents, the rppd loads, the tail mirrors and their sg13_lv bias, and the bridge ladder, checks Adler's lock condition, writes ngspice netlists and benches, and tiles drawn Magic leaf cells into the layout.

The design and its numbers are in `doc/design.md`, the comparison of predicted and simulated open-loop figures in `doc/lock-study.md`, and the findings of the design reviews with their severity and what covers each in `doc/design_review.rst`.

## Use

    make          # sizes the default target, builds the views and runs the sign-off
    make size     # bin/gradient-sizer size: rewrites sizes/sil_vco.tcl from targets/sil_vco.tcl
    make views    # netlists, benches and layout from the committed sizes file, with no simulation
    make signoff  # signoff run signoff/sil_vco.toml
    make start    # each bench's transient starts on five re-orderings of sign-off's extraction at tt
    make test     # the project's own tests, ending with a line "N passed, N failed"
    make study    # the lock study's runs: three targets, predicted against simulated
    make study-output  # the output path's trade study on the schematic, from the committed views
    make study-bridge  # one bridge diode's emitter count against the half_rate row, on the schematic

`bin/gradient-sizer -help` lists the sizer's commands and options. `size` prints each step, checks every device's VCE window, reports the predicted open loop and the lock condition, and writes the sizes file, whose first line names the target and the commit. A run that changes no size leaves the file as it is, first line included. It exits non-zero with a one-line reason on a missing, garbled or infeasible target or a failed simulation, and then writes nothing. With `-require-lock` it also exits non-zero, after writing, when the lock margin is below 1 or not known. `views` writes the netlists `build/views/sil_core.spice` (the core) and `build/views/sil_loop.spice` (the core with the bridge, ladder and output path), the sign-off benches `build/views/benches/openloop.sp` and `build/views/benches/spectrum.sp`, and probes of both benches that run alone in ngspice (`build/views/openloop.sp`, `build/views/spectrum.sp`). `make views` also writes the layouts `build/views/sil_core.gds` (Magic's GDS of the drawn core) and `build/views/sil_loop.gds`, which `layout/tile.tcl` tiles from the leaf cells in `layout/leaf/` with the counts of the sizes file. The committed copies in `cells/` and `benches/` must equal what `views` writes, which sign-off checks. CI builds from the committed sizes file and never re-sizes. After sign-off it requires every open-loop and spectrum figure at every corner and point (`gradient-sizer figures`), and `make start` runs each transient of the open-loop and spectrum runs at tt alone, 2 ns long, on five re-orderings of the netlist that the same sign-off extracted. A start fails when it stops short, reports an error, or needs gmin or source stepping or a pseudo-transient operating point.

## Tools

The flow needs ngspice, Magic, KLayout, netgen, tclsh 8.6 with tcllib, python3 with pytest and docutils, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. `signoff` is the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on the open list, `signoff/pending`, which CI prints.

The specification is `signoff/sil_vco.limits.toml`, a locked copy that the project never edits.
