Review table
============

Every finding of the design reviews is listed here with its severity, the case that fails, the fix and the test or run that covers it. Where that part is not built yet, the row names the step of the plan or the run that will cover it, and the finding stays open until then.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - ID
     - Severity
     - Failing case
     - Fix, or why none yet
     - Covered by
   * - R1
     - high
     - Fault builds ran ``make``, which re-ran the sizer and a nested sign-off. The sizer sized a halved bias resistor back under 12 mA, so nothing was caught, and each copy started sign-off again.
     - ``make views`` builds the layout from committed sources only, with no simulation. Circuit faults patch the sizes file and are built with ``make views``.
     - The faults check in CI. The first ``[[fault]]`` entry, ``bridge_emitter_size``, patches the sizes file and its netlist and is built with ``make views``. State: answered for circuit faults; the layout faults come with the whole block.
   * - R2
     - high
     - CI time did not close on 2 cores. The per-run budgets summed to 124 to 364 CPU-min, 62 to 182 minutes on 2 cores against 60.
     - A CPU-minute budget over every run of one CI, checked as each bench is added. CI builds from the committed sizes file and never refines.
     - The wall time of ``.ci/run`` and of ``signoff run``, recorded in the design notes, section CI time: 445 s held to two cores at commit fcac430, with 300 s in ``signoff run`` and 36 s in the start test. The open-loop bench takes 17.8 to 21.3 CPU-s a corner on the extracted ``sil_loop``, under its budget of 30 s, the spectrum bench 12 to 14 CPU-s, under its 20 s, and the start test 1.4 CPU-min against its 1. State: partly answered, until the tuning, noise and track-and-hold benches are timed.
   * - R3
     - high
     - The sizer's lock refusal turned a stretch row into a gate. A predicted margin of 0.89 made the sizer exit before writing anything.
     - Without ``-require-lock`` the sizer always writes its outputs. With it, the sizer refuses only after the sizes file is written.
     - ``tests/sizer/lock.test`` holds the verdict at margins of 0.99 and 1.01 with and without the refusal, and ``cli-lock-1`` in ``tests/sizer/cli.test`` shows ``-require-lock`` refusing an unknown margin only after the sizes file is written. State: answered, and the margin itself waits for the bridge.
   * - R4
     - high
     - An unlocked core could pass half_rate falsely. With the output at the follower collectors, a core unlocked at 7 GHz was read at its strongest line (7 GHz), and nothing was found at 3.5 GHz.
     - The output is taken at the bridge outputs. The doubled tone is identified by an independent reference, never as the strongest line alone.
     - ``tests/test_spectrum.py``: a line at f 6 dB above the line at 2f reads +6.03 dBc and the reverse -6.01 dBc, with the doubled line found from the core's own zero crossings. State: answered.
   * - R5
     - high
     - A non-oscillating run stopped the sizer, and a dead step could read 0 GHz, which would meet fout_low.
     - A completed run that does not oscillate is a violated row, not an error. A dead step prints no frequency, so the run fails. The open-loop bench prints no ring figures for a ring that dies out or has not settled, and the sizer refuses a first cut with no predicted 180 degree point.
     - ``tests/test_openloop.py`` (gains 4, 7 and 9). The refinement test (plan step 6) and the tuning bench test on a dead step (plan step 3) follow. State: partly answered.
   * - R6
     - high
     - The bridge fault with Nx = 2 was too small to be caught. It adds about 18 mV against an 8 mV worst mismatch sample, about -21 dBc, inside the limit.
     - The emitter count comes from a recorded schematic sweep, the smallest that misses the row by 3 dB. If none does, the miss is listed.
     - ``make study-bridge`` at commit 28df172 (the design notes, section Bridge fault): Nx 2 reads -12.5 dBc worst on the schematic, 7.5 dB past the limit. The ``bridge_emitter_size`` fault in CI, caught after extraction at -10.1 dBc (``bash .ci/run`` at commit 424dbe5). State: answered.
   * - R7
     - medium
     - The sizer's simulation count exceeded its budget. 8 iterations of 9 evaluations, each a full tuning and spectrum run, came to 290 to 800 CPU-min.
     - Short schematic sizing decks of at most 10 CPU-s and at most 8 variables, 73 evaluations or about 12 CPU-min. CI runs only a two-iteration test.
     - A timed ``make size`` run recorded in the design notes (plan step 6). State: open.
   * - R8
     - high
     - One tuning ratio for every tail broke the follower tails' VCE window.
     - Which tails tune is the designer's choice. The first cut checks every device's VCE window at both supply, temperature and vctrl ends and names each device that leaves it.
     - ``cli-window-1`` in ``tests/sizer/cli.test`` sizes a target whose pair tail device falls under 0.4 V when cold and checks that it is named. ``core-summary-1`` and ``core-summary-2`` in ``tests/sizer/core.test`` pick the worst rows in either order and list rows just past either end. State: answered.
   * - R9
     - high
     - VCE and lv stress were never seen at 3.465 V. A design at 1.45 V peak VCE at 3.3 V reaches about 1.6 V at 3.465 V, above the 1.4 V minimum BVCEO.
     - The crossings add slow_hot and fast_cold at 3.465 V with the short tuning bench. A miss becomes a project row or is listed.
     - The crossings study (plan step 9). State: open.
   * - R10
     - medium
     - The open-loop probe could not break the loop in the flat block, whose only ports are vcc, vss, vctrl, outp and outn.
     - ``sil_core`` (now ``sil_core_ring``) brings the feedback out as ports (``inp``, ``inn``, ``ep``, ``en``), and the open-loop bench breaks the loop there. The ``sil_loop`` cell (now ``sil_loop_ring``) followed in plan step 3, and the multivibrator's ``sil_loop`` brings out its pair's bases (``bp``, ``bn``) apart from its collectors.
     - The open-loop bench, a ``[[bench]]`` of ``signoff run`` on the extracted ``sil_core`` at every corner. State: partly answered.
   * - R11
     - medium
     - A solid Metal1 shield breaks the slit rule. A plate over 30 um in both directions fails Slt.c.M1 in the kit's deck, and a 90% coverage rule left no room for slits.
     - The shield is drawn as tiles or a slotted plate, and the shield check asks for Metal1 on vss over 80% of the shield region (the core outline less the device cells).
     - Shield check tests and DRC in sign-off (plan step 5). State: open.
   * - R12
     - high
     - ``[[rebuilt]]`` had no separate built copy, because the sizer rewrote ``cells/`` in place during CI.
     - ``make views`` writes ``build/views/sil_core.spice`` and ``build/views/benches/openloop.sp`` from ``sizes/sil_vco.tcl`` with no simulation.
     - Seven ``[[rebuilt]]`` entries in ``signoff run`` hold both cores' netlists in ``cells/`` and the open-loop, spectrum and tune benches in ``benches/`` equal to the built copies. State: answered.

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification. Neither part they concern exists yet, so nothing was simulated for them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - ID
     - Severity
     - Failing case
     - Fix, or why none yet
     - Covered by
   * - S1
     - high
     - A tuning curve that turns over (13.5 GHz at 0 V, 20.5 GHz at 0.9 V, 18.5 GHz at 1.2 V) passes fout_low, fout_high and tuning_gap, yet turns a PLL's feedback positive above 0.9 V.
     - Frequency rises with vctrl over the whole control range. The tuning bench prints its smallest signed step (``min_step_ghz``), and a project row holds it above zero at every corner.
     - ``tests/test_plan_cases.py::test_tune_sense``, which passes now that ``benches/tune.sp`` prints min_step_ghz and the project's row ``min_step`` in ``signoff/sil_vco.toml`` holds it above zero; ``tests/test_tune.py`` holds the figure to flat and falling steps. On the multivibrator's schematic it reads 0.174 to 0.273 GHz. State: answered on the schematic, the row pending until ``sil_loop`` is drawn.
   * - S2
     - high
     - The crossings leave out slow_hot at 3.135 V and never measure swing off 3.3 V, where a design that just meets 20 GHz and 200 mVppd at 3.3 V can miss both.
     - The crossings add slow_hot and fast_cold at 3.135 V, and each crossing runs the spectrum bench at vctrl 0, 0.6 and 1.2 V as well as the tuning bench.
     - The crossings study, listed as ``unbuilt:study:crossings`` with this rule in its reason. State: not built yet.

Review of the output path
-------------------------

These come from the design review of the plan, section Review of the output path, whose failing cases are hand calculations from the kit's model card. The output path now exists on the schematic as ``sil_loop``, and the last column says what covers each finding there.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - ID
     - Severity
     - Failing case
     - Fix, or why none yet
     - Covered by
   * - O1
     - high
     - The follower VCE already misses the row, and more core swing makes it worse. With the bridge attached, the followers peak at 1.49 to 1.54 V at tt on the schematic. VBE is 0.05 to 0.06 V higher at fast_cold (about 1.60 V), and 600 mVppd at the emitters takes another 55 mV.
     - The follower collector stops adding its swing to the peak (a MIM across its resistor, or a common-base device), aiming at 1.40 V at tt on the schematic. The 430 mVppd slew cap of a 1 mA follower on 148 fF is noted.
     - Fixed by a collector bypass (CC, four MIM units a side) across the follower's two-segment collector resistor. ``vce_follower_peak`` of the open-loop bench reads 1.305 to 1.309 V on the extracted core at every corner (``make signoff``, printed by CI), and ``make study-output`` (at commit 75cde5d, since removed) reads the highest VCE of all 30 HBTs of ``sil_loop`` as 1.346 V at tt and 1.350 V at fast_cold. The tuning bench's vce_peak_v over the control range follows with that bench. State: answered on the schematic and the extracted core.
   * - O2
     - high
     - The last stage's switching estimate ignored the emitter resistance. re is 28.5 ohm at Nx = 1 (27% more at wcs). At 3.5 mA and 150 mVppd in, the output is 113 mVppd at tt and 99 at slow_hot, and a 1.5 mA gain stage at 20 GHz gives only 3.5 to 6.5.
     - The last stage is sized at slow_hot with about four emitters a side. The gain stage is sized from a gain-bandwidth check at 20 to 22 GHz with the extracted load, and the bridge tone is raised too.
     - The output stage has two units a side and the gain stage takes the bridge tone to about 240 mVppd. The spectrum bench's swing_mvppd in ``make signoff`` (CI) reads 239.1 mVppd at slow_hot and vctrl 1.2 V on the schematic of ``sil_loop``, the lowest of the nine points. The extracted ``sil_loop`` follows with its layout. State: answered on the schematic.
   * - O3
     - medium
     - The plan flagged the wrong node for tail VCE. The follower emitters sit near 1.77 V, not 2.50 V. The output stage's emitters sit near vcc - VBE (2.5 to 2.64 V at 3.465 V), so a tail with 0.3 V degeneration sees 2.2 to 2.3 V.
     - The 2.50 V figure is corrected. Output-path tails get about 1.1 V of degeneration or a cascode, stay untuned and take a fixed reference, not the converter's. The first cut lists each tail's worst-case peak VCE.
     - The output stage's bases sit at the gain stage's collectors, so its tail node is near 1 V. The sizes file lists each bench-fed tail's node at 3.465 V over both temperature and vctrl ends (``tail_v_*``), and ``make study-output`` (at commit 75cde5d, since removed) reads them at 3.465 V at slow_hot and fast_cold within 0.03 V of that list (the design notes, section Tails at the top of the supply). The tails' degeneration comes with the bias issue. State: answered for the node voltages.
   * - O4
     - low
     - The swing reading took the tone, while the row is peak-to-peak. A limited output at 2.5 mA, Nx = 4 and 400 mVppd drive reads 203 mVppd as a tone but is 166 mVppd peak-to-peak.
     - The swing is the smaller of twice the doubled tone's amplitude and the smallest peak-to-peak over the window's doubled-rate cycles.
     - ``tests/test_spectrum.py``: a known doubled sine of 100 mV reads 199.7 mVppd and a known square wave of 200 mVppd reads 200.4, where its tone alone reads 252.6. State: answered.

Found while building the sizer
------------------------------

These came out of the sizer's first cut and the open-loop runs of the core (the design notes, section The sizer, and the lock study).

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - ID
     - Severity
     - Failing case
     - Fix, or why none yet
     - Covered by
   * - T1
     - high
     - The core alone breaks the vce_peak row at its followers: 1.524 V at tt on the schematic and 1.512 V at slow_hot after extraction, in the free-running ring with bench tails.
     - None yet. It is review finding O1 of the output path, whose fix (a MIM across the follower's collector resistor, or a common-base device) comes with that issue.
     - ``vce_follower_peak`` of the open-loop bench, printed by CI at every corner. The sizer's window check names the followers.
   * - T2
     - medium
     - The first cut tunes the followers over the square of the band's ratio, 0.70 to 1.43 mA, but its model moves the 180 degree point only from 10.20 to 11.07 GHz over that range.
     - None yet. The tuning design is left to the bias issue, with the converter.
     - The sizer's printed 180 degree points at the vctrl ends.
   * - T3
     - medium
     - The predicted ring swing is a third low (254 against 385 mVppd at tt), so the window check reads the follower's peak VCE about 0.05 V low.
     - None yet. The describing function of the tanh pair alone does not capture the amplitude.
     - ``cli-compare-1`` in ``tests/sizer/cli.test``, which holds the swing within 40% and the peak within 0.1 V of the simulated probe.
   * - T4
     - medium
     - The first cut misses other targets' frequencies: 9.9 GHz for an 8.5 GHz core and 10.4 GHz for a 12 GHz core.
     - None yet. The refinement step of the plan moves the sizes to the target from the predicted figures.
     - The lock study, section Results.

Found while designing the output path
-------------------------------------

These came out of the schematic runs of ``sil_loop`` (the design notes, sections The output path and Output path on the schematic). The scratch decks behind them are not committed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - ID
     - Severity
     - Failing case
     - Fix, or why none yet
     - Covered by
   * - U1
     - high
     - A gain stage with one tail had a DC gain of about 60 (gm RG with 1.05 mA through 1.64 kohm), so a few mV of mismatch offset saturated the DC-coupled output stage. In the first 40-sample run, 20 of 40 transients failed at the first time step ("timestep too small").
     - Two tails, with RE (6 segments) and CE (23 units) between the gain stage's emitters. The DC gain is 1.6, and CE restores the gain at the doubled rate.
     - The 40 mismatch samples of half_rate_mc in ``make signoff`` (CI), which all run. State: answered.
   * - U2
     - high
     - The bridge on the follower emitters passed the core's own offset to the rectifier. 1 mV at the pair's input read -29.8 dBc of half-rate tone, and the first 40-sample run read -5.2 dBc worst, with 14 samples over the -20 dBc limit.
     - The bridge inputs are coupled through CX (16 units) and biased from the ladder's midpoint through RX, so each input centres itself on the bridge's threshold. 1 mV at the pair's input then reads -67.0 dBc.
     - half_rate_mc/schematic in ``make signoff`` (CI), -21.2 dBc worst. State: answered for the core's offset.
   * - U3
     - high
     - The schematic meets half_rate_mc by only 1.2 dB (-21.2 dBc worst of 40 samples, seven above -25 dBc). The remaining leak comes from the follower's and the bridge diodes' area mismatch (10% a unit npn13G2, one sigma, in the kit's model), which acts through their capacitance as well as their VBE, so larger bridge diodes read worse.
     - None yet. Larger followers cost swing (222 mVppd at slow_hot with two units a side). The layout issue judges the extracted row and must find the margin, for example in a bridge whose capacitance matters less.
     - sil_vco:spec:half_rate_mc on the pending list until the extracted row holds. After extraction the worst of 40 samples is -16.8 dBc (finding L7). State: open.
   * - U4
     - medium
     - The ladder's two arms straight across the bridge's outputs conduct near the core's zero crossings, where the bridge output peaks, and took about a fifth of the doubled tone (159 against 197 mVppd at slow_hot).
     - Each arm has 16 segments at both ends, and its midpoint biases the bridge inputs and the gain stage.
     - The trade study in the design notes (``make study-output`` (at commit 75cde5d, since removed)). State: answered.
   * - U5
     - medium
     - Sign-off writes its ``.param`` lines ahead of the deck's own, and ngspice keeps the last definition, so a bench that defines vctrl itself ignores the vctrl points of the rows.
     - The spectrum bench leaves vctrl to sign-off, and its standalone probe adds it.
     - The pair tail currents printed by the bench at vctrl 0 and 1.2 V in CI's runs. ``test_bench_tails_follow_vctrl`` in ``tests/test_spectrum.py``. State: answered.
   * - U6
     - low
     - The open-loop bench counted 20 periods from 1 ns, which fit in its 4 ns only down to 7 GHz. The re-sized extracted core runs at 6.6 GHz at slow_hot, and the bench printed an empty frequency there before commit 75cde5d.
     - The bench counts 14 periods, which fit down to 5 GHz.
     - ``fcore_ghz`` of the open-loop bench at slow_hot, printed by CI. State: answered.
   * - U7
     - medium
     - The sizer's window check finds the pair's tail device under 0.4 V at 3.135 V and -40 C (0.31 to 0.40 V), because the larger pair tail and the lower vcas (2.5 V) put the pair's emitters lower.
     - None yet. The bias issue gives the pair's tail its degeneration and may raise vcas.
     - The window lines of ``make size`` and ``window_misses`` in the sizes file. State: open.


Found while drawing sil_loop and measuring the lock
---------------------------------------------------

These came out of the first layout of ``sil_loop``, its extraction in ``make signoff``, and the open-loop bench on ``sil_loop`` (the design notes, sections Layout and Bridge fault, and the lock study). ``sil_loop`` was then the ring's loop, now ``sil_loop_ring``. L8 came later from a KLayout space check of its Metal5, run outside sign-off at commit 9a024b8.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - ID
     - Severity
     - Failing case
     - Fix, or why none yet
     - Covered by
   * - L1
     - high
     - The first tiling of ``sil_loop`` ran every net on its own vertical Metal4 track in a channel at the axis, with bt's track beside xp's and btail's beside xn's. After extraction (``make signoff`` at commit fa7f49c, parasitics "rc") the spectrum bench read a half-rate tone of -13.7 dBc with no mismatch at all and 61.5 mVppd of swing at tt and vctrl 0.6 V (schematic: -122.9 dBc and 281.9 mVppd), and -9.6 dBc in the worst of 40 samples. The core's fundamental coupled unequally into the bridge's outputs (btail to xn 5.1 fF against btail to xp 3.1 fF), and the long tracks loaded bt and btail with about 50 fF each, so the bridge kept 37% of its doubled tone and the gain stage half its gain.
     - The tiler was redrawn (commit 0dceee3). vcc runs 3 um wide on the axis, btail has a track on each side of it, xp and xn run outside those, and no net at the core frequency runs above the bridge. RT, RE and CE are centred, and CG and the gain stage sit at the bridge's outputs. bt and btail now see xp and xn within 0.02 fF, and the extracted loop reads -51.4 to -52.7 dBc at every corner and vctrl point.
     - The half_rate, half_rate_mc and swing rows on the extracted ``sil_loop`` in ``make signoff`` (CI). State: answered for the half-rate tone. The swing and the mismatch row are L7.
   * - L2
     - high
     - A diode bridge cannot meet Adler's condition in this core. The ideal translinear bridge tops out at Einj/E = 4/(3 pi) = 0.424, while 2Q is 1.25 to 1.31. The open-loop bench reads margins of 0.13 to 0.16 on the schematic at the three corners (commit 3316f16), and the spectrum bench's ``core_2f_dbc`` shows the core running at its own rate. The reference design's bridge devices amplify, ours do not.
     - None in this work. The doubled output comes from rectification alone, which the plan's risks section allows, and every binding row holds or fails on symmetry and matching, not on lock. A bridge with gain, or a path that injects the doubled tone into the pair's tail, changes the architecture and needs its own review first.
     - ``openloop.lock_margin`` (the stretch row lock_condition) and ``core_2f_dbc``, printed by CI at every corner. The lock study. State: open.
   * - L3
     - medium
     - The sizer's models leave out the bridge. Its translinear Einj/E is 0.345 against 0.182 simulated at tt on the schematic (0.344 at the bench's own drive amplitude, so the amplitude is not the cause), and its loop gain at 180 degrees is 6.00 dB against 3.52 dB once the open-loop probe runs on ``sil_loop``.
     - None yet. The half circuit needs the bridge's input impedance on the follower emitter, and the bridge model needs the loads on bt and btail.
     - ``cli-compare-1`` in ``tests/sizer/cli.test``, which fails and is listed as ``misses:tests:cli-compare-1`` in ``signoff/pending``. The lock study. State: open.
   * - L4
     - high
     - The output loads RO1 and RO2 carry 1.65 mA each through unit rppd segments 1 um wide, which the kit rates for 1.2 mA (SG13G2 process specification, section 2.8), and the first layout's vias at the ends of the RO strings were rated about 1.6 mA against the 2.0 mA that 20% of margin asks. The core's loads carry 1.19 to 1.25 mA a side with the pair tail at 2.38 to 2.5 mA over the control range, over the same rating below vctrl 1.0 V.
     - None yet. Each RO, and each core load, needs two strings in parallel or a 2 um wide unit (the sizes file's per-device unit entry can carry w and l), with a leaf cell to match. Sign-off does not check current density, so nothing automated covers it.
     - Nothing yet. State: open.
   * - L5
     - medium
     - Only the default target can be extracted. The core's half cell and the tiler's resistor and capacitor leaves are drawn for the default counts, so ``tile.tcl`` stops at the first leaf it lacks for the sizes of the two other targets (``cap_19`` for ``targets/sil_vco_12g.tcl`` and ``cap_13`` for ``targets/sil_vco_24g.tcl``, with ``layout/tile.tcl`` run on the sizes files of ``make study`` at commit 3316f16).
     - None yet. The leaf generator ``layout/leaves.tcl`` can draw other counts, and the core's half cell would have to be tiled too.
     - The tiler's failure on a missing leaf cell, held by ``tests/layout/test_layout_tile.py``. The lock study has schematic figures only for those targets. State: open.
   * - L6
     - low
     - The open-loop bench's ring ran 3 ns and needed its swing from 2 to 3 ns within 2% of the nanosecond before. The extracted loop at slow_hot grew by 4.7% there, so the run was void (``make signoff`` at commit fa7f49c).
     - The ring runs 4 ns and is judged from 2 ns (commit 43f1201).
     - The open-loop figures at slow_hot, printed by CI. State: answered.
   * - L7
     - high
     - After extraction the output path misses the swing row at slow_hot, 156.4 to 163.9 mVppd against 200, while tt reads 208.9 to 213.5 mVppd (``bash .ci/run`` at commit 424dbe5). The smaller doubled tone turns the mismatch leak into -18.9 dBc worst of 40 samples (two above -20 dBc). The first extracted layout read only 77.5 mVppd at slow_hot, because the drawn core's 7.6 ohm from each follower emitter to its capacitors took the core's swing from 276 to 183 mV. Widening that route (commit 424dbe5) answered most of it. The wiring on bt, btail, gip and gin takes much of the rest.
     - The core's emitter route was widened (commit 424dbe5). Beyond that, none yet. Scratch runs on the first extracted loop show the pair tail as the lever (168 against 83 mVppd at slow_hot with 3.5 mA and vcas 1.0 V below vdd), which needs wider core loads for the current, and the output path must be re-sized against its extracted loads.
     - The swing and half_rate_mc rows on the extracted ``sil_loop`` in CI, both on the pending list with their best figures. State: open.
   * - L8
     - high
     - The Metal5 bottom plates of CX1 and CX2 (45.8 by 11 um each) faced each other across the axis 0.4 um apart over their whole height. Beside a line wider than 10 um over a run of more than 10 um the kit asks for 0.6 um (Mn.f), so the layout of ``sil_loop_ring`` broke the rule at (0, 24.04). Sign-off's DRC passed it, and so did a scratch run of the kit's ``run_drc.py`` in deep and in flat mode, whose Mn.f separation between the layer and its own wide part finds nothing here.
     - The capacitors sit 0.1 um further out on each side (commit 2389d75), so the plates keep 0.6 um apart. The cell stays 92.7 um wide.
     - A scratch KLayout script, not committed, that runs a space check with projection metrics for M1.e, M1.f, Mn.e and Mn.f on Metal1 to Metal5 of both drawn cells: one pair on the old layout, none at commit 2389d75. Nothing in CI covers the rule, since sign-off's DRC does not flag the case. State: answered for the drawn cells.

Review of the landed work at commit 1d659d8
-------------------------------------------

These come from the design review of the plan, section Review of the landed work at commit 1d659d8, in which the landed work was run from clean clones as a new user would.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - ID
     - Severity
     - Failing case
     - Fix, or why none yet
     - Covered by
   * - V1
     - high
     - The open-loop bench's transient start failed on some extractions, and CI did not notice. Two of four full runs at tt ended "Transient op failed, timestep too small" after "The temperature limiting function received NaN", so the ring, Einj/E and lock margin were missing, and ``.ci/run`` printed the tt line with four figures and passed. The transient started from an operating point in which the probe's sinks (or the ring's) were at zero, so those nodes were held only by leakage and gmin. The first ``make signoff`` of this work lost the tt run the same way.
     - Each transient starts from the fully biased operating point, and the part it does not need falls to a thousandth of its current over the first 100 ps (commit bc392f5, the design notes, section Bench starts). The figures at tt moved by under 0.05%. The print step of ``.ci/run`` requires every open-loop and spectrum figure at every corner and point and names each one missing (``gradient-sizer figures``, tests ``cli-figures-1`` to ``cli-figures-6``).
     - ``make start`` after sign-off in CI: five re-orderings of the extracted netlist at tt, every transient's start alone for 2 ns, failing on a short run, an error or gmin or source stepping. On twenty orders the old deck failed all 40 of its open-loop starts (one stopped short, the rest needed stepping) and the new deck passed all 60 starts of both benches. ``tests/sizer/reorder.test`` and ``tests/sizer/start.test`` hold the re-ordering and the start decks. State: answered.
   * - V2
     - high
     - The ring cannot cover the band at every corner. The kit's rppd (234 to 286 ohm per square) and MIM (0.9 to 1.1) corners spread the RC-timed ring 1.49 times, so coverage needs 1.43 x 1.49 = 2.13 times tuning at each corner, against 1.19 to 1.81 from tail currents, the kit's varicap and both.
     - The emitter-coupled multivibrator is the block's core (``sil_core``, ``sil_loop``, ``sizes/sil_vco.tcl``), and the ring keeps its drawn loop as ``sil_loop_ring`` (the design notes, sections The multivibrator core and Why the core changed).
     - The tune bench in sign-off on the multivibrator's schematic with the lumped wiring estimate: 9.94 to 12.78 GHz at the bottom and 21.86 to 23.20 GHz at the top over the three corners, the largest gap 0.343 GHz (``signoff sim signoff/sil_vco.toml tune`` at commit d6fbd16, and CI at e788082). ``make study-ring-band`` records the ring's 3% a corner on its extracted loop. ``mv-band-1`` holds the sizer's predicted band to the tune bench at tt. State: answered on the schematic, open until ``sil_loop`` is drawn and judged after extraction.
   * - V3
     - high
     - The output path loses the band's top at slow_hot. Driven with 250 mVppd at the follower emitters, the extracted path gives 72 mVppd at slow_hot and 21.5 GHz, and 132 mVppd at tt.
     - ``sil_loop`` has its own path, sized with the multivibrator's swing: a cascoded gain stage, a second stage, followers, four output units a side and neutralisation, with the core's followers taken from the loads (the design notes, section The output path).
     - The spectrum bench on the schematic of ``sil_loop`` with 10 fF on every new node reads 270.8 mVppd or more at every corner and vctrl, the least at slow_hot and 22.35 GHz (``signoff sim signoff/sil_vco.toml spectrum`` at commit 804cd10, and CI). State: answered on the schematic, open until ``sil_loop`` is drawn and judged after extraction.
   * - V4
     - medium
     - The sizer hides a missed band and refuses on its own margin. A target whose band lies above the default one was sized with its 180 degree point predicted within 3% of the default's and no word of it, and two targets with lower current limits were refused on the sizer's own 1.5 times swing aim though both exceed the 200 mVppd row.
     - The sizer reports its predicted band against the target and names the row it misses. An internal aim only warns, and a refusal names a row of the target (plan step 5).
     - ``cli-band-1`` (a 24 to 30 GHz ring target sizes and names both missed ends), ``cli-default-7`` (the ring target names both ends it misses at the default band), ``mv-size-1`` (the default multivibrator target names none), ``cli-swing-1`` (the 1.5 times aim warns) and ``cli-bad-swing_past_row`` (a switch under the target's own swing row is refused), ``mv-refuse-1`` (a core over the target's core branch is refused naming the branch). State: answered.
   * - V5
     - medium
     - The output loads run 1.65 mA through 1 um rppd units rated about 1.2 mA (finding L4), and sign-off does not check current density.
     - The first cut keeps every string at 80% of the rating or less, with parallel strings for the output and second stage loads and 2 um segments for RK and RF, and ``gradient-sizer currents`` checks every rppd's current at each bench's operating point against 1.2 mA per um (SG13G2 Process Specification, section 2.8 Rppd).
     - ``make currents`` in CI at every corner, on the spectrum and tune benches: 0.75 of the rating at most (RG1). ``tests/sizer/currents.test`` holds it to a hand divider and to cases just past and under the rating. The ring's loop keeps its old path and is over rating (finding N5). State: answered for ``sil_loop``.
   * - V6
     - low
     - ``make`` on a clean clone rewrote the first line of ``sizes/sil_vco.tcl`` with the current commit even when no size changed, so a new user's tree showed a change after the README's first command.
     - The sizer leaves the sizes file as it is when only its first line would change (commit 0ebed26).
     - ``cli-make-size-clean`` in ``tests/sizer/cli.test`` runs ``make size`` twice on a one-commit copy of the tree and requires ``git status`` to be clean after each, and ``sizes-unchanged-1``, ``sizes-changed-1`` and ``sizes-changed-2`` in ``tests/sizer/sizes.test`` hold the rule. State: answered.

Review of the tuning change
---------------------------

These come from the design review of the plan, section Review of the tuning change.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - ID
     - Severity
     - Failing case
     - Fix, or why none yet
     - Covered by
   * - M1
     - high
     - A tuned timing tail leaves its VCE window. Its collector is a pair emitter near vcc - 2 VBE swinging by dV, so an rppd degeneration sized for the top of the range leaves the tail near 1.67 V at slow_hot and vctrl 0, and 1.83 V at 3.465 V. The study's core left no room for any tail.
     - The core gives its timing nodes about one VBE more headroom: no feedback followers and no pair cascode, the clamp holding the swing, and a timing tail cascode (QT1, QT2) whose base sits at vcc - 1.6 V. The first cut reads every tail's collector at its lowest and highest point over the corners, both supply ends and both vctrl ends: the timing nodes sit at 1.31 to 2.14 V, the cascodes at 0.65 to 1.14 V VCE (``sizes/sil_vco.tcl`` at commit d6fbd16).
     - ``mv-window-1``, the window lines of ``make size``, and the tune bench's vce_peak_v (1.26 V at most on the schematic). State: answered in part, until the bias issue builds the mirrors under the cascodes.
   * - M2
     - high
     - The current budget held at tt only. A converter whose current follows 1/R gives 1.22 times more at fast_cold than at slow_hot, and a (vcc - 2 VBE) / R bias grows 11% at 3.465 V.
     - The first cut tabulates every branch at vctrl 1.2 V at each corner for a supply-independent reference whose share proportional to absolute temperature (0.477) makes slow_hot equal fast_cold: 8.64 mA at tt and 8.58 mA at both extremes, the same at 3.135 and 3.465 V (the design notes, section Tails and currents).
     - ``mv-currents-1`` and ``mv-currents-2``, and the tune bench's icc_max_ma at every corner. State: answered for the plan of the reference; the reference itself waits for the bias issue.
   * - M3
     - medium
     - The multivibrator's law did not match its own figures. With unclamped loads dV = 2 I RL and f = 1 / (8 RL Ct) does not follow the current.
     - The loads pull past the clamp even at the bottom current, the design notes show what sets dV (section What sets the swing), and the law T = a / I + b is fitted to two runs of the loop at each corner, twice.
     - ``mv-band-1``: the predicted band at tt within 2% of the tune bench; the three corners came within 0.8% at commit d6fbd16. State: answered.
   * - M4
     - medium
     - Re-ordering every bench on extracted netlists broke the CI budget.
     - Each bench's start runs alone on five re-orderings after sign-off (the previous issue's start test).
     - The CI time in the design notes (389 s on 8 cores at e788082, 14 s of it the start test). State: answered.
   * - M5
     - medium
     - The shield would take the multivibrator's top-of-band margin, and no extraction included it.
     - The lumped wiring estimate takes the ring's extracted wiring per net, raised 1.5 times for the shield on the core's load, tap, feed and clamp nodes (planned on Metal3 and above), with the timing nodes kept off the shield. Checked once on the ring: 14.40 GHz lumped against 15.07 GHz extracted at tt and vctrl 0.6 V.
     - The tune bench on the schematic with that estimate (fout_max 21.86 GHz at least). State: answered on the schematic, open until ``sil_loop`` is drawn with its shield and extracted.

Found while sizing the multivibrator's output path
--------------------------------------------------

These came out of the scratch runs, the sizer's runs and the sign-off simulations of ``sil_loop`` on the schematic in this step (the design notes, sections The output path, Rated resistor currents and Mismatch of the multivibrator's loop). The scratch decks are not committed. N11 came later from the first sign-off that judged half_rate_mc at three corners, and N12 from mismatch runs of the spectrum bench at commit 773503a.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - ID
     - Severity
     - Failing case
     - Fix, or why none yet
     - Covered by
   * - N1
     - high
     - The worst of 40 mismatch samples reads -22.1 dBc at tt and vctrl 0.6 V on the schematic, 2.9 dB short of the -25 dBc that the layout needs for margin. The root-sum-square of one-device area changes is -29.4 dBc, and the bridge's diodes give 82% of it, the clamps 11.5% and the followers 4.4%.
     - None yet. More bridge units, more or less bridge current, a larger coupling capacitor and doubled followers or clamps each gained under 1 dB or lost, so a change of structure that makes the bridge's mismatch smaller against the doubled tone is needed.
     - Sign-off's ``half_rate_mc/schematic`` item in CI (40 samples). State: open.
   * - N2
     - medium
     - The band's top follows the load nodes' capacitance. At fast_cold and 0.6 mA a tail, 7.5 fF more on each of lp and ln raised the doubled rate from 17.7 to 21.7 GHz, and 15 fF to 27.8 GHz, because the load no longer completes its swing.
     - None in this step. The wiring estimate of lp and ln (15 fF) sets the fitted law, and the drawn loop must be held to it.
     - The tune bench after extraction, when ``sil_loop`` is drawn. State: open.
   * - N3
     - medium
     - The current check takes the poly's density only. The process specification also rates a contact at 0.3 mA (section 2.15 Maximum Current Densities), and a 1 um head with three contacts would then be limited to 0.9 mA, which RG1 (0.899 mA) meets with 0.1% to spare.
     - None yet. The contact count of the kit's rppd heads must be read from its layout before the check can take it.
     - Not covered. State: open.
   * - N4
     - low
     - The check reads the operating point. In the running core the on side's load carries both timing tails for half of each period, twice its operating-point current at the peak.
     - None. The rating is a density for the mean current, which the operating point gives for a symmetric switch.
     - The design notes, section Rated resistor currents. State: open.
   * - N5
     - medium
     - ``sil_loop_ring`` keeps its first path: its output loads carry 1.65 mA and its core loads up to 1.22 mA through 1 um units at the open-loop bench's operating point.
     - None in this step. The ring's loop is drawn, and its layout would change with its sizes.
     - ``currents-ring-1``, a listed miss. State: open.
   * - N6
     - low
     - At the bottom of the band the chain limits, and the second stage and the path's followers saturate softly (VCE down to 0.20 and 0.27 V in the sizer's window).
     - None. The output keeps 354 mVppd or more at vctrl 0 at every corner, and the devices stay in their forward region at the top.
     - The window lines of ``make size`` and the spectrum bench at vctrl 0. State: answered.
   * - N7
     - low
     - The sizer's gain-bandwidth check reads 6.6 and 7.0 for the two gain stages at 21.4 GHz, where scratch probes of an earlier sizing gave about 2.5 and 3.6. It leaves out the emitter resistance, the degeneration's bypass and the coupling's loss.
     - None. It is kept as a check of which node limits, and it only warns.
     - ``mv-bandwidth-1`` to ``mv-bandwidth-3`` (a hand calculation of its formula and the warning just either side of the limit). State: open.
   * - N8
     - low
     - The multivibrator's steps read the bench currents back by trimming a trailing m from the sizes text, so a value written in another form would have been read wrong by a factor of 1000.
     - One parser reads a number with an optional m and refuses anything else.
     - ``mv-value-1`` and ``mv-value-2``. State: answered.
   * - N9
     - low
     - Moving the spectrum bench onto ``sil_loop``, which is not drawn, puts the half_rate row back on the pending list, where it had been met after extraction on the ring (-54.9 dBc).
     - None. The row is judged on the block's core, and it is met on the schematic (-90.8 dBc at worst).
     - The pending row, until ``sil_loop`` is drawn. State: open.
   * - N10
     - medium
     - With the spectrum bench on ``sil_loop``, all five of its re-ordered starts failed ("singular matrix: check node x1.xcore.lc", then "Transient op failed, timestep too small"). The start test kept the names of nets that the deck reaches as ``x1.NAME``, but for ``x1.xcore.lc`` it kept ``xcore`` and renamed ``lc``, so the bench's wiring capacitor hung on a new floating node.
     - A net reached through several instances keeps its last name.
     - ``start-probed-nested`` in ``tests/sizer/start.test``, and ``make start`` in CI (15 of 15 starts reach 2 ns). State: answered.
   * - N11
     - high
     - Judged at three corners, half_rate_mc fails at slow_hot on the schematic: sample 30 reads -16.6 dBc, five of 40 over -20 dBc.
     - None yet (see N1).
     - ``half_rate_mc/schematic`` in CI. State: open.
   * - N12
     - medium
     - With the kit's mismatch, the DC-coupled path's offsets hold QO1 or QO2 above 1.5 V of VCE in some samples. The notes' 1.336 V is for matched devices.
     - None yet.
     - Not covered, since vce_peak is judged without mismatch. State: open.

Found while building the start test
-----------------------------------

These came from probing ``lib/gsizer/reorder.tcl``, ``lib/gsizer/start.tcl`` and the parallel ngspice runner with small inputs built to break them, each shown by a failing case before it was mended (commit ee5b44c). None of them had acted on the real extraction, which has no ``.global``, no continuation lines and no circuit lines after ``.endc`` that differ from those before it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 29 29

   * - ID
     - Severity
     - Failing case
     - Fix, or why none yet
     - Covered by
   * - P1
     - high
     - Two run folders whose last two path parts agree (``spec/openloop/tt`` of a ``signoff run`` and of a ``signoff sim``) shared one start folder, so the second netlist overwrote the first and both folders were judged on the same runs. A folder whose starts stopped at 1.5 ns passed beside the other.
     - Such folders are refused with both paths named.
     - ``start-run-same-label`` in ``tests/sizer/start.test``. State: answered.
   * - P2
     - medium
     - Circuit lines after ``.endc`` were dropped from the start decks, and ngspice takes the last of two ``.param`` lines, so a later ``.param r=3k`` was lost (0.75 V read 0.5 V).
     - They are kept, ahead of ``.end``.
     - ``start-decks-after-endc``. State: answered.
   * - P3
     - medium
     - A net declared ``.global`` was renamed inside a subcircuit and so cut off (a divider read 0 V instead of 0.5 V). A ``+`` line after a comment line was joined to the comment and dropped with it.
     - ``.global`` nets keep their names, and a continuation joins the last line that is not a comment, as in ngspice.
     - ``reorder-global`` and ``reorder-comment-continuation`` in ``tests/sizer/reorder.test``. State: answered.
   * - P4
     - low
     - A start whose operating point came from ngspice's pseudo-transient ("Transient op started", with stepping switched off by the deck) passed. After a run whose folder could not be made, the runner left its state behind for the next call. Seeds in octal or hexadecimal form were read as other numbers. Upper-case ``.SUBCKT`` and an inner net named like a new name were refused.
     - Such a start fails. The runner reports a folder it cannot make as that run's failure and starts each call afresh. Only decimal seeds are read, ``.SUBCKT`` is read in any case, and the new names take a prefix that no kept net has.
     - ``start-verdict-transient-op``, ``ngspice-run-all-part-way`` in ``tests/sizer/ngspice.test``, ``reorder-seed-forms``, ``reorder-upper-case`` and ``reorder-name-taken``. State: answered.
