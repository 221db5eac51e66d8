# apcorner

apcorner characterises ASAP7 sequential cells at PVT corners that the kit's NLDM libraries lack. It reads the kit's `.sp` netlists, device models and TT Liberty header, drives ngspice 45 through generated decks and writes NLDM Liberty that OpenSTA and Yosys read.

## Set-up

Two commands work on a fresh clone (each makes the virtual environment `.venv` when it is missing):

    make          # characterise the CI sample, write build/asap7_tt.lib and build/asap7_wcs_cold.lib
    make test     # run the tests, on JOBS pytest-xdist workers (all cores unless JOBS is given)

The project needs `ngspice` (45), `yosys`, `sta` (OpenSTA), Python 3.11, `$PDK_ROOT` with asap7 and `$FLOW_HOME` with the asap7 platform. It also needs `signoff`, the sign-off command on the machine: `signoff run signoff/ci.toml` judges the CI sample, and only a last line of SIGNOFF PASS is signed off.

## Cells

`cells.txt` holds the release cells, the first-release cells that are described today: DFFHQNx1_ASAP7_75t_R with every arc, DHLx2_ASAP7_75t_R with its two delay arcs (D to Q through the open latch, and CLK to Q), and the clock gate ICGx1_ASAP7_75t_R with every arc (its Liberty form is in `doc/clock_gate.rst`). The first-release list also names DFFHQNx3_ASAP7_75t_L (described like DFFHQNx1, not yet in the release), SDFHx2_ASAP7_75t_R and ASYNC_DFFHx1_ASAP7_75t_SL. That last name is not in the kit's netlists, so DFFASRHQNx1_ASAP7_75t_SL stands in for it. `signoff/pending` lists what is not built yet. A table whose model misses one of our own checks is named in `left_out.toml`: `apcorner lib` leaves it out of the written library, and it stands in `signoff/pending` with its measured error until it passes. The CI sample (`ci/cells.txt`) is the same three cells at tt and wcs_cold.

## Commands

    apcorner sim --corner wcs_cold --cells cells.txt
    apcorner lib --corner wcs_cold -o build/
    apcorner merge --corner wcs_cold -o build/asap7_wcs_cold.lib build/wcs_cold/*.lib
    apcorner check build/asap7_wcs_cold.lib --against spice
    apcorner check-report build/check --corners tt wcs_cold --signoff build/signoff/ci --run NAME -o build/check/report
    apcorner invert --cell DHLx2_ASAP7_75t_R --vdd-steps 7 --loads light,heavy

`apcorner sim` measures the delay and slew tables, the pin capacitance, and the setup, hold and pulse-width tables of each cell (the method is in `doc/constraints.rst`). It keeps one status line a cell and arc with the probes done out of the probes planned. On a terminal the line is rewritten after every probe, and in a log it is printed once when the arc ends. The plan grows when refinement adds grid points and while searches run. It also prints the setup and hold window check, and `apcorner lib` refuses a cell in which a setup and hold pair does not sum to a positive window. Every setup and hold value is the least separation that passes after two histories of the constrained input, one that has held still since the operating point and one that toggled over the four clock cycles before the probe. Where the other history also passes 2 ps under that value, the results record keeps that history's own limit as well. The gap between the two limits shows how pessimistic the table is for the history that needs less, and it does not keep a table out of the library (`doc/constraints.rst`, section Input history).

`apcorner check` simulates every table of a written library directly at points that the tables never used: the centres of the cells of each index grid and four points per table drawn with a fixed seed, two of them in the last interval of each axis. It compares each point with the value that STA reads there, a setup or hold point with the least separation that passes after both histories of its input. Delay and slew may miss by 5% or 2 ps, whichever is larger, and setup, hold and pulse width by 2 ps. It prints the worst point and a histogram of each arc class, writes `check.json` and `check.png` under `build/check/CORNER/`, and exits with 1 when a point misses and with 2 when a table cannot be read or a run fails. `make ci` runs it on both sample libraries. `apcorner check-report` then makes the markdown report with signoff's own comparison against the kit's tables.

`python -m apcorner.second --corner CORNER` holds the constraint tables of the libraries just built (`build/CORNER/DFFHQNx1_ASAP7_75t_R.lib` and `build/CORNER/ICGx1_ASAP7_75t_R.lib`) against a simulation of its own, with decks under `templates/second/` that share no template or stimulus with the product's and solve their own operating point (the flop's pulse deck holds its slave at the written bit while solving it). `--cells` runs the points of the named cells only. `python -m apcorner.secondtable` puts one point's rows of several corners' runs into one table (`reports/pulse-second.md`). It bisects setup, hold and high pulse-width points of both cells, each at the step study's reference step (its probe class's, or its own where it is a point of the study at that corner), to 0.03 ps, and the table must lie between 0.15 ps under and 0.35 ps over that value. It exits with 1 on a miss and 2 when it cannot run (a missing library or table, a failed run). `make ci` runs it at tt and wcs_cold and `make release` at every corner (`doc/constraints.rst`, section Second simulation).

`python -m apcorner.clockgate LIB` maps the enabled eight-bit register of `tests/cases/clock_gated_bank.v` with Yosys `clockgate -liberty` and exits with 0 only when ICGx1_ASAP7_75t_R gates every flop (1 when it does not, 2 when the check cannot run). `python -m apcorner.bank LIB --corner CORNER` maps the same register onto the library's flops and clock gate and the kit's INVBUF inverters with Yosys (`clockgate`, `dfflibmap`, `abc`), links it in OpenSTA, and exits with 0, 1 or 2 in the same way (`doc/clock_gate.rst`). `python -m apcorner.latchmap LIB` maps four transparent-high latches of `tests/cases/latch_bank.v` with Yosys `dfflibmap` onto the library's latch, links them in OpenSTA, and exits with 0, 1 or 2 in the same way (`doc/constraints.rst`, section Latch). `make ci` runs all three on both sample libraries, and `make release` runs the bank and the latches on every corner's library.

`python -m apcorner.path LIB --corner wcs_cold` times a reg-to-reg path through ICGx1 (launch DFFHQNx1, capture DFFHQNx1 clocked through the gate) in OpenSTA and runs the same three cells in ngspice. Both arrivals at the capture flop and the least launch-to-capture interval must agree within 10%, and the setup inside the path within 2 ps of the library's. It writes `path.md` and `path.json` and exits with 1 on a miss and 2 when it cannot run (`doc/timed_path.rst`). `make ci` and `make release` run it at wcs_cold.

Every ngspice run of `apcorner sim`, `apcorner check`, `apcorner invert`, the second simulation and the timed path runs with `.option acct` and appends one line to `build/profile/`: its deck kind, ngspice's own elapsed, analysis and transient seconds, its simulated span and its accepted time points. `python -m apcorner.budget --profile build/profile` adds a table of each deck kind's share, with its seconds split into start-up, operating point and transient, to the budget report. `python -m apcorner.stepstudy` holds each probe class's step against a converged reference (`reports/time-step.md`), `python -m apcorner.pulsestudy` moves the start of each window of the flop's pulse-width probes by 1 ps and sweeps the D=0 high pulse across its limit at every corner (`reports/pulse-conditioning.md`), and `python -m apcorner.stagecost` runs the DFFHQNx1 setup and hold tables at wcs_cold whole at 1 ps and staged from 2 and 4 ps, each from an empty cache, and gives their probes and ngspice seconds (`reports/stage-cost.md`).

`apcorner invert` shows where temperature inversion makes the cold corner the slow one. It sweeps every delay arc of the cell over the supply (the given number of equal steps from 0.45 to 0.77 V, plus the wcs supply of 0.63 V) at -40 C and 125 C on the SS models, with a 40 ps input slew, at the grid's smallest load (light) and largest (heavy). Each output edge is compared only with the same edge at the other temperature. Every sign change of the cold-minus-hot delay is interpolated and then bisected on the supply with direct runs until the bracket is under 5 mV and the two delays agree within 2%. At 0.63 V each arc, edge and load names its slower corner, and the cell is labelled with the corner that is slower on the most of them. The study, a markdown report and a PNG of delay against supply go to `build/invert/`.

## Release

    make release JOBS=8

builds the release cells at all seven corners of the corner table (tt, wcs, wcs_cold, bcf, typ_hot, kit_ss and kit_ff; kit_ss and kit_ff are the conditions of the kit's shipped SS and FF libraries, so that signoff compares them with the kit's own tables). Before the other cells of a corner are built, DFFHQNx1 is built there and `signoff run --only logic,arcs` judges it alone (`python -m apcorner.trial` writes that configuration under `build/trial/CORNER/`), so that a corner at which signoff's own runs find no operating point shows early. A trial that fails does not stop the release; its log stays beside it. Then each corner's cells are merged into `build/release/asap7_CORNER.lib`, `apcorner check --against spice` runs on each of them, `python -m apcorner.budget` writes the release budget, `signoff run signoff/apcorner.toml` judges the release, and `apcorner check-report` writes the check report with signoff's kit medians at tt, kit_ss and kit_ff. Targets are per cell and corner and every run is cached, so an interrupted release resumes where it stopped. The per-cell libraries of each corner are committed under `samples/CORNER/`, and signoff's `rebuilt` check holds them to the build.

## Reports

`reports/invert.md` with `reports/DHLx2_ASAP7_75t_R.png` (made by `apcorner invert`) comes from `bash .ci/run` on a clean clone of 7be07d1 (2026-12-25); the run of ca73cda wrote it again byte for byte, and the runs of ad950d9 and 50214d4 wrote the same but for their date. `reports/check.md` with `reports/check-tt.png` and `reports/check-wcs_cold.png` (the errors at unseen points, made by `apcorner check-report`), `reports/path.md` (both tools' figures of the timed path and their errors, made by `python -m apcorner.path`) and `reports/ci-budget.md` come from `bash .ci/run` on a clean clone of 50214d4 with an empty HOME, held to 2 of the machine's 8 cores with nothing else running (2026-12-26), which ended in SIGNOFF PASS after 68.0 minutes. In that run OpenSTA times both data edges of the path at wcs_cold (`doc/timed_path.rst`). That is over the 60 minutes that CI may take and the architecture's target of 45, so it stands in `signoff/pending` as `own:ci:budget_45_minutes`, with the run before it and the machine's speed that day. `reports/ci-budget.md` gives the probes, workers and seconds of one CI run (made by `python -m apcorner.budget` inside `make ci` and again at the end of `bash .ci/run`). That last call also reads the phase marks that `.ci/run` writes into `build/ci-times.txt` and adds the minutes of each row of the CI budget table in "apcorner architecture", section CI. `reports/time-step.md` gives the time step study behind the delay decks' 1 ps step at light loads and the probes' steps (made by `python -m apcorner.stepstudy -j 4` at df9d1a6 on 2026-12-26). `reports/release/check.md` with its histograms per corner and arc class and `reports/release-budget.md` are the check report and the budget of the release run that rebuilt the samples: `make release JOBS=6` on a clean clone of aedbef5 (2026-12-24), which simulated 28298 of 29514 probes in 2542 s of `apcorner sim` wall time and stopped after the second simulation missed at wcs, bcf and kit_ss, resumed at 19ad7bb as `make release JOBS=5` from its cache after the fixes (the samples were copied from the libraries that `make release-libs` wrote from that cache at 6a9fb4a, and signoff's `rebuilt` check of the resumed run holds all 21 to its build). The budget report is that of the resumed run, so it shows every probe of `apcorner sim` from the cache. The resumed run found 0 misses among 1161 to 1236 unseen points a corner, kit medians of delay and slew 3.30%, 5.09% and 2.13% at tt, kit_ss and kit_ff, the second simulation with no miss at any corner (the DFFHQNx1 high pulse-width table, left out at tt, wcs, wcs_cold and kit_ss, reported and not compared), and SIGNOFF OPEN with only the `present` rows of the three cells not yet built. The DFFHQNx1 and ICGx1 libraries under `samples/` at all seven corners are newer than that release: each was written by `apcorner lib` from `apcorner sim` of the cell, DFFHQNx1 at df9d1a6 (2026-12-26), whose probes wait 500 ps after the state pulse, and ICGx1 at 8eac940 (2026-12-25), with every setup and hold value after both input histories. `apcorner check` at df9d1a6 and `python -m apcorner.second` at 3fc5188 ran on them at every corner with no miss. The wcs_cold libraries of both cells were written again from `apcorner sim` at 2887d04 (2026-12-26) and now hold the six setup and hold tables whose input histories lie more than 2 ps apart, and `apcorner check` and the second simulation ran on them at wcs_cold with no miss (`doc/constraints.rst`, sections Start, Input history and Second simulation). The release's reports and its signoff run were not made again for them. `reports/pulse-conditioning.md` (made by `python -m apcorner.pulsestudy` at 136e7a9) and `reports/pulse-second.md` (made by `python -m apcorner.secondtable` from the runs of `python -m apcorner.second` on the flop's builds at 136e7a9) show the flop's pulse-width test. `doc/design_review.rst` names the test or run for each design review finding.
