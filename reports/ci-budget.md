# CI budget

Probe counts of `make ci JOBS=6` on 2026-12-22 (8-core machine, run folder build/). A clean clone with an empty HOME ran `bash .ci/run` on 2026-12-22: `make test` plus `make ci JOBS=2` took 204 s, with 135 probes a corner, and the signoff run with both faults took about 2.5 minutes more.

| corner | cell | table | probes | points or note |
|---|---|---|---|---|
| tt | DFFHQNx1_ASAP7_75t_R | CLK to QN delay and slew | 133 | 49 |
| tt | DFFHQNx1_ASAP7_75t_R | pin capacitance | 2 | 2 |
| tt | DFFHQNx1_ASAP7_75t_R | total (simulated here, s) | 135 | 133 simulated, 20.8 s |
| wcs_cold | DFFHQNx1_ASAP7_75t_R | CLK to QN delay and slew | 133 | 49 |
| wcs_cold | DFFHQNx1_ASAP7_75t_R | pin capacitance | 2 | 2 |
| wcs_cold | DFFHQNx1_ASAP7_75t_R | total (simulated here, s) | 135 | 135 simulated, 22.3 s |
