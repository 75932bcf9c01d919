# Run times

Written by make check, started 2026-12-20 09:14 UTC on 2 cores (nproc). This run was `.ci/run` on
a fresh clone of commit 3ec79a0 beside a copy of shared/, with an empty HOME, under `taskset -c 0,1`.
The whole of .ci/run took 1,671 s: about 30 s for the venv and 1,641 s for `make check`.

| step | seconds |
|---|---|
| netlists | 22 |
| test | 243 |
| check-vth | 58 |
| sample | 1012 |
| signoff | 306 |
| total | 1641 |

The sample is a21oi_2 and nand3_4 of both libraries at tt_025C_1v80 and tt_025C_1v80_nbti25 on the
committed grids, every edge from rest. Each `signoff run` spent 119 s (hd) and 158 s (hdll) of its
share on the nmos_shift fault, which rebuilds the netlists and runs check-vth in a copy of the
project. The sample took 949 s on the same two cores before every edge ran from rest (commit 59d4f87).
