<!-- a budget report of bash .ci/run on a clean clone of 7be07d1 (reports/ci-budget.md at c5a3cb1), cut to a few rows for tests/test_budget.py -->
# CI budget

Run: bash .ci/run (make test, make ci JOBS=2 and signoff run signoff/ci.toml) on 2 cores, 2026-12-25, with 2 workers. In all 8830 probes, of which 8417 were simulated and 413 taken from the cache, in 1609.3 s of `apcorner sim` wall time.

| corner | cell | table | probes | simulated | grid points or pins | probes a point | seconds |
|---|---|---|---|---|---|---|---|
| tt | DFFHQNx1_ASAP7_75t_R | D setup_rising rise_constraint | 198 | 198 | 49 | 4.04 |  |
| tt | DFFHQNx1_ASAP7_75t_R | CLK min_pulse_width rise_constraint | 148 | 136 | 8 | 18.50 |  |
| tt | DFFHQNx1_ASAP7_75t_R | CLK min_pulse_width fall_constraint | 192 | 158 | 8 | 24.00 |  |
| tt | ICGx1_ASAP7_75t_R | CLK min_pulse_width rise_constraint | 42 | 42 | 7 | 6.00 |  |
| tt | ICGx1_ASAP7_75t_R | CLK min_pulse_width fall_constraint | 52 | 51 | 9 | 5.78 |  |

## ngspice profile

| command | deck kind | runs | ngspice s | share | start-up s | operating point s | transient s | s a run | span a run (ps) | accepted points a run | runs without figures |
|---|---|---|---|---|---|---|---|---|---|---|---|
| apcorner sim | delay | 1596 | 872.9 | 15.9% | 18.8 | 25.4 | 828.7 | 0.547 | 1899 | 1384 | 0 |
| second simulation | second simulation | 146 | 687.0 | 12.5% | 1.7 | 32.1 | 653.2 | 4.706 | 1682 | 11713 | 0 |
| apcorner sim | flop_pulse | 609 | 569.2 | 10.4% | 7.9 | 5.8 | 555.5 | 0.935 | 818 | 2347 | 0 |
