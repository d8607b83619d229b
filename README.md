# gradient sizer

gradient sizer sizes an inductorless SiGe VCO on IHP SG13G2 from a target, and this repository holds the block it produces. The block is a single-stage ring (a cascode pair with rppd loads and emitter followers) whose four-diode bridge doubler pulls the core into self-injection lock at twice its free-running rate, so a core running at 7 to 10 GHz gives a doubled output of 14 to 20 GHz. The sizer is a Tcl program that sets the npn13G2 bias currents, the rppd loads, the tail mirrors and their sg13_lv bias, and the bridge ladder, checks Adler's lock condition, writes ngspice netlists and benches, and tiles drawn Magic leaf cells into the layout.

The design and its numbers are in `docs/design.md`, and the findings of the design review with what answers each are in `docs/review.md`.

## Use

    make          # builds the views and runs the sign-off
    make test     # the project's own tests, ending with a line "N passed, N failed"

`make views` writes the layout of each drawn cell into `build/views/`, and `make signoff` runs `signoff run signoff/sil_vco.toml`.

## Tools

The flow needs ngspice, Magic, KLayout, netgen, tclsh 8.6 with tcllib, python3 with pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. `signoff` is the project's sign-off tool. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is on the open list, `signoff/pending`, which CI prints.

The specification is `signoff/sil_vco.limits.toml`, a locked copy that the project never edits.
