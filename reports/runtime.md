# Run times

Written by make check, started 2026-12-21 13:13 UTC on 2 cores (nproc). This run was `.ci/run` on a
fresh clone of commit 76b431c beside a copy of shared/, with an empty HOME, under `taskset -c 6,7`,
while other work ran on the other cores. It exited 0. In 76b431c the checks and the path still read
the kit's whole model library and the sample took dfrtp_1 at both corners; fb72cff and 1e80efe
change both, and no two-core run of them had finished when this record was written.

| step | seconds |
|---|---|
| netlists | 33 |
| test | 555 |
| check-vth | 111 |
| sample | 1025 |
| check-read | 2 |
| check-disable | 49 |
| check-constraints | 159 |
| path | 232 |
| signoff | 628 |
| total | 2794 |
