# Library run times

The whole library of this commit was built step by step on one 8-core machine on 2026-12-19, with
the commands that `make library` runs.

| step | command | started (UTC) | seconds |
|---|---|---|---|
| netlists | `python -m frayguard netlists` | 22:08 | 21 |
| refinement, both libraries | `python -m frayguard refine --lib hd --lib hdll` | 22:08 | 3,730 |
| characterisation, all corners | `python -m frayguard characterise --lib hd --corner all`, then hdll | 23:11 | 32 |
| Liberty into liberty/ | `python -m frayguard liberty --lib hd --commit`, then hdll | 23:12 | 1 |
| threshold check | `python -m frayguard check-vth` | 23:12 | 20 |

The refinement ran three passes. Every delay job of an arc's last grid is the one that
characterisation runs, so characterisation reused those runs and simulated only capacitance and
leakage. The longest job, and the one that set the length of each pass, was hd a21oi_2 B1 to Y,
which holds three side states in one deck: 1,918 s for its 13 × 13 grid at four corners in the last pass.
