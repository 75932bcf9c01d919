# Run times

Written by make check, started 2026-12-21 23:25 UTC on 2 cores (nproc). This run was `.ci/run` on a
fresh clone of commit e53cf55 beside a copy of shared/, with an empty HOME, under `taskset -c 0,1`.
It exited 0, and the whole of .ci/run took about 1,206 s: 1,187 s for `make check` and the rest for
the venv. The same steps took 2,247 s at 1e80efe on the same cores eleven hours before, and no
step's work shrank since, so most of the difference is the machine's speed.

| step | seconds |
|---|---|
| netlists | 17 |
| test | 267 |
| check-vth | 23 |
| sample | 555 |
| check-read | 0 |
| check-disable | 5 |
| check-constraints | 85 |
| path | 47 |
| signoff | 188 |
| total | 1187 |
