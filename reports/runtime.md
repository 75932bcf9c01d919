# Run times

Written by make check, started 2026-12-20 12:32 UTC on 2 cores (nproc). This run was `.ci/run` on
a fresh clone of commit 1afaf53 beside a copy of shared/, with an empty HOME, under `taskset -c 0,1`.
The whole of .ci/run took 1,416 s: about 32 s for the venv and 1,384 s for `make check`.

| step | seconds |
|---|---|
| netlists | 21 |
| test | 359 |
| check-vth | 65 |
| sample | 546 |
| check-read | 1 |
| check-disable | 52 |
| signoff | 340 |
| total | 1384 |

The sample is xor2_1 and ebufn_2 of both libraries at tt_025C_1v80 and tt_025C_1v80_nbti25 on the
committed grids, every edge from rest. The signoff step ran both libraries of five cells, and 142 s
(hd) and 140 s (hdll) of it went to the nmos_shift fault, which rebuilds the netlists and runs
check-vth in a copy of the project. The sample of the commit before (a21oi_2 and nand3_4 at the same corners)
took 1,012 s on the same two cores, and the whole run 1,671 s (commit 3ec79a0).
