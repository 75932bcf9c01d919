# Run times

Written by make check, started 2026-12-21 14:04 UTC on 2 cores (nproc). This run was `.ci/run` on a
fresh clone of commit 1e80efe beside a copy of shared/, with an empty HOME, under `taskset -c 0,1`.
It exited 0, and the whole of .ci/run took about 2,354 s: 2,247 s for `make check` and the rest for
the venv.

| step | seconds |
|---|---|
| netlists | 36 |
| test | 556 |
| check-vth | 54 |
| sample | 858 |
| check-read | 3 |
| check-disable | 11 |
| check-constraints | 117 |
| path | 117 |
| signoff | 495 |
| total | 2247 |
