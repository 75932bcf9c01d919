# Run times

Written by make check, started 2026-12-21 06:29 UTC on 2 cores (nproc). This run was `.ci/run` on
a fresh clone of commit fd6497a beside a copy of shared/, with an empty HOME, under `taskset -c 0,1`.
The whole of .ci/run took 2,624 s: about 28 s for the venv and 2,596 s for `make check`.

| step | seconds |
|---|---|
| netlists | 19 |
| test | 487 |
| check-vth | 76 |
| sample | 1268 |
| check-read | 1 |
| check-disable | 31 |
| check-constraints | 116 |
| path | 117 |
| signoff | 481 |
| total | 2596 |
