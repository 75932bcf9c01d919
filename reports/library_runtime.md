# Library run times

The whole library of commit b73991b was built step by step on one 8-core machine on 2026-12-20, with
the commands that `make library` runs, and with other runs sharing the cores, so the times below are
not those of one `make library`. The run cache was empty at the start, and a job whose deck was
unchanged since an earlier attempt was read from its run folder rather than simulated again.

| step | command | workers | started (UTC) | seconds |
|---|---|---|---|---|
| refinement of ebufn_2 | `python -m frayguard refine --lib hd --lib hdll --cells ebufn_2` | 7 | 19:26 | 407 |
| characterisation of hd, all cells and corners | `python -m frayguard characterise --lib hd --corner all` | 7 | 19:57 | 98 |
| characterisation of hdll, all cells and corners | `python -m frayguard characterise --lib hdll --corner all` | 7 | 19:59 | 840 |
| Liberty into liberty/ | `python -m frayguard liberty --lib hd --commit`, then hdll | 1 | 20:13 | 10 |
| disable check | `python -m frayguard check-disable --lib hd --lib hdll --report reports/disable_check.md` | 1 | 20:14 | 56 |

Only ebufn_2 was refined again, because its disable measure changed and no other arc's deck did.
The characterisation of hd ran twice. The first attempt stopped on an energy window of nand3_4 A that
was still open after 50 ns (design review F16), and the pool finished every other job before it
stopped, so the second attempt found all but the held-energy jobs in the run cache. The first
attempt, from 19:33, is not in the table. The constraint centres (`centres`) were not
run again, so reports/constraint_centres_LIB.md is that of commit 61ea191.
