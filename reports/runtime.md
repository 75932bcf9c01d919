# Run times

Written by make check, started 2026-12-21 02:28 UTC on 2 cores (nproc). This run was `.ci/run` on
a fresh clone of commit 632c668 beside a copy of shared/, with an empty HOME, under `taskset -c 0,1`.
The whole of .ci/run took 2,103 s: about 29 s for the venv and 2,074 s for `make check`.

| step | seconds |
|---|---|
| netlists | 18 |
| test | 427 |
| check-vth | 56 |
| sample | 1008 |
| check-read | 1 |
| check-disable | 27 |
| check-constraints | 85 |
| signoff | 452 |
| total | 2074 |

The tests ran in two processes side by side, 427 s and 411 s. The sample is xor2_1, ebufn_2 and
dfrtp_1 of hd and xor2_1 and ebufn_2 of hdll, at tt_025C_1v80 and tt_025C_1v80_nbti25 on the
committed grids, dfrtp_1's constraints at the kit's points only. The jobs of hd add up to 1,490 s on
the two workers, 993 s of them dfrtp_1's, and those of hdll to 486 s (job times printed in the log).
Both libraries passed `check-read` with no message, `check-disable` (16 points), `check-constraints`
(63 middle points and 63 centres) and the rebuilt check, and ended SIGNOFF OPEN on pending rows only
(arcs 781 of 790 in hd and 994 of 1001 in hdll, and hd's dfrtp_1 missing from tt_025C_1v80). The run
before it, of commit 21efaaa, took 2,781 s, with the tests in one process (763 s) and the two checks'
decks one after another (check-constraints 193 s, check-disable 62 s).
