# Run times

Written by make check, started 2026-12-20 15:10 UTC on 2 cores (nproc). This run was `.ci/run` on
a fresh clone of commit 61ea191 beside a copy of shared/, with an empty HOME, under `taskset -c 0,1`.
The whole of .ci/run took 2,201 s: about 29 s for the venv and 2,172 s for `make check`.

| step | seconds |
|---|---|
| netlists | 20 |
| test | 424 |
| check-vth | 58 |
| sample | 1125 |
| check-read | 2 |
| check-disable | 61 |
| check-constraints | 96 |
| signoff | 386 |
| total | 2172 |

The sample is xor2_1, ebufn_2 and dfrtp_1 of hd and xor2_1 and ebufn_2 of hdll, at tt_025C_1v80 and
tt_025C_1v80_nbti25 on the committed grids. The jobs of hd add up to 1,653 s on the two workers,
1,080 s of them dfrtp_1's (four clear side states of 11 by 13 points, and 14 constraint jobs whose
bisections run the fresh corner first), and those of hdll to 561 s (job times printed in the log). The run before, without dfrtp_1 and with ebufn_2 in both libraries, took 1,416 s in all
and 546 s for its sample (commit 1afaf53). Both libraries passed `check-constraints` (72 tables) and
the rebuilt check, and ended SIGNOFF OPEN on the tool rows only.
