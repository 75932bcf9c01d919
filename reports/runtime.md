# Run times

Written by make check, started 2026-12-19 23:13 UTC on 2 cores (nproc). This run was `.ci/run` on
a fresh clone of commit 59d4f87 beside a copy of shared/, with an empty HOME, under `taskset -c 0,1`.
The whole of .ci/run took 1,384 s: 23 s for the venv and 1,359 s for `make check`.

| step | seconds |
|---|---|
| netlists | 16 |
| test | 60 |
| check-vth | 57 |
| sample | 949 |
| signoff | 277 |
| total | 1359 |

The sample is a21oi_2 and nand3_4 of both libraries at tt_025C_1v80 and tt_025C_1v80_nbti25 on the
committed grids. Each `signoff run` spent about 125 s of its share on the nmos_shift fault, which
rebuilds the netlists and runs check-vth in a copy of the project.
