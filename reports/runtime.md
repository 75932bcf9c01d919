# Run times

Written by make check, started 2026-12-21 23:25 UTC on 2 cores (nproc). This run was `.ci/run` on a
fresh clone of commit e53cf55 beside a copy of shared/, with an empty HOME, under `taskset -c 0,1`.
It exited 0, and the whole of .ci/run took about 1,206 s: 1,187 s for `make check` and the rest for
the venv. The same steps took 2,247 s at 1e80efe under the same taskset, in an earlier session at
14:04 UTC; this change added work to the sample (each constraint run's history) and took none away.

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
