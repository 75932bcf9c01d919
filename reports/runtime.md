# Run times

Written by make check, started 2026-12-20 21:46 UTC on 2 cores (nproc). This run was `.ci/run` on
a fresh clone of commit 4416cdd beside a copy of shared/, with an empty HOME, under `taskset -c 0,1`.
The whole of .ci/run took 2,369 s: about 39 s for the venv and 2,330 s for `make check`.

| step | seconds |
|---|---|
| netlists | 25 |
| test | 680 |
| check-vth | 66 |
| sample | 1015 |
| check-read | 1 |
| check-disable | 43 |
| check-constraints | 94 |
| signoff | 406 |
| total | 2330 |

The sample is xor2_1, ebufn_2 and dfrtp_1 of hd and xor2_1 and ebufn_2 of hdll, at tt_025C_1v80 and
tt_025C_1v80_nbti25 on the committed grids. The jobs of hd add up to 1,475 s on the two workers,
968 s of them dfrtp_1's, and those of hdll to 524 s (job times printed in the log). Both libraries
passed `check-read` with no message, `check-disable` (16 points), `check-constraints` (72 tables) and
the rebuilt check, and ended SIGNOFF OPEN on the tool rows only (arcs 812 of 821 in hd and 994 of
1001 in hdll). The run before it, of commit b73991b, took 3,119 s, 1,339 s of them for the tests, of
which one held-energy test took 762 s at a fixed 0.5 ps step over the job's 1 µs; that test's second
deck now runs 10 ns past the settling span.
