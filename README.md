# apcorner

apcorner characterises ASAP7 sequential cells at PVT corners that the kit's NLDM libraries lack. It reads the kit's `.sp` netlists, device models and TT Liberty header, drives ngspice 45 through generated decks and writes NLDM Liberty that OpenSTA and Yosys read.

## Set-up

Two commands work on a fresh clone (each makes the virtual environment `.venv` when it is missing):

    make          # characterise the CI sample, write build/asap7_tt.lib and build/asap7_wcs_cold.lib
    make test     # run the tests

The project needs `ngspice` (45), `yosys`, `sta` (OpenSTA), Python 3.11, `$PDK_ROOT` with asap7 and `$FLOW_HOME` with the asap7 platform. It also needs `signoff`, the sign-off command on the machine: `signoff run signoff/ci.toml` judges the CI sample, and only a last line of SIGNOFF PASS is signed off.

## Cells

`cells.txt` holds the six first-release cells. The first-release list names ASYNC_DFFHx1_ASAP7_75t_SL, which is not in the kit's netlists, so DFFASRHQNx1_ASAP7_75t_SL stands in for it. Only DFFHQNx1_ASAP7_75t_R (and DFFHQNx3_ASAP7_75t_L, of the same kind) is described so far; `signoff/pending` lists what is not built yet.

## Commands

    apcorner sim --corner wcs_cold --cells cells.txt
    apcorner lib --corner wcs_cold -o build/
    apcorner merge --corner wcs_cold -o build/asap7_wcs_cold.lib build/wcs_cold/*.lib

`apcorner sim` measures the delay and slew tables, the pin capacitance, and the setup, hold and pulse-width tables of each cell (the method is in `doc/constraints.rst`). It keeps one status line a cell and arc with the probes done out of the probes planned. On a terminal the line is rewritten after every probe, and in a log it is printed once when the arc ends. The plan grows when refinement adds grid points and while bisections run. It also prints the setup and hold window check, and `apcorner lib` refuses a cell in which a setup and hold pair does not sum to a positive window.

## Reports

`reports/ci-budget.md` gives the probes, workers and seconds of one CI run (made by `python -m apcorner.budget` inside `make ci`), and `reports/time-step.md` gives the time step study behind the decks' 1 ps largest step (made by `python -m apcorner.stepstudy`). `doc/design_review.rst` lists the test or run that covers each design review finding.
