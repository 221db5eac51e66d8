# CI budget

Probe counts of `make ci JOBS=6` on 2026-12-22 (8-core machine, run folder build/). The 2-worker time was not measured in this session; CI prints the time of its own run.

| corner | cell | table | probes | points or note |
|---|---|---|---|---|
| tt | DFFHQNx1_ASAP7_75t_R | CLK to QN delay and slew | 133 | 49 |
| tt | DFFHQNx1_ASAP7_75t_R | pin capacitance | 2 | 2 |
| tt | DFFHQNx1_ASAP7_75t_R | total (simulated here, s) | 135 | 133 simulated, 20.8 s |
| wcs_cold | DFFHQNx1_ASAP7_75t_R | CLK to QN delay and slew | 133 | 49 |
| wcs_cold | DFFHQNx1_ASAP7_75t_R | pin capacitance | 2 | 2 |
| wcs_cold | DFFHQNx1_ASAP7_75t_R | total (simulated here, s) | 135 | 135 simulated, 22.3 s |
