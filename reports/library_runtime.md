# Library run times

The whole library of this commit was built step by step on one 8-core machine on 2026-12-19, with
the commands that `make library` runs.

| step | command | started (UTC) | seconds |
|---|---|---|---|
| netlists | `python -m frayguard netlists` | 20:14 | 21 |
| refinement, both libraries | `python -m frayguard refine --lib hd --lib hdll` | 20:14 | 5,560 |
| characterisation, all corners | `python -m frayguard characterise --lib hd --corner all`, then hdll | 21:47 | 26 |
| Liberty into liberty/ | `python -m frayguard liberty --lib hd --commit`, then hdll | 21:48 | 10 |
| threshold check | `python -m frayguard check-vth` | 21:52 | 22 |

The refinement ran three passes. Every delay job of its last grid is the one that characterisation
runs, so characterisation reused those runs and simulated only capacitance and leakage. The longest
job was hd a21oi_2 B1 to Y, which holds three side states: 2,934 s for its 13 × 13 grid at four corners.
