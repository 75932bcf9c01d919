# Library run times

The whole library of this commit was built step by step on one 8-core machine on 2026-12-20, with
the commands that `make library` runs and FRAYGUARD_WORKERS=7 for the refinement.

| step | command | started (UTC) | seconds |
|---|---|---|---|
| netlists | `python -m frayguard netlists` | 08:45 | 19 |
| refinement, both libraries | `python -m frayguard refine --lib hd --lib hdll` | 07:59 | 1,609 |
| characterisation, all corners | `python -m frayguard characterise --lib hd --corner all`, then hdll | 08:49 | 645 |
| Liberty into liberty/ | `python -m frayguard liberty --lib hd --commit`, then hdll | 09:00 | 3 |
| threshold check | `python -m frayguard check-vth` | 09:08 | 26 |

The refinement ran three passes, and every arc was done after the second or third. Each side state
of an arc is its own job, so hd a21oi_2 B1 to Y no longer sets the length of a pass.

The refinement ran on netlists whose capacitors stood in the order of that Magic run. Magic lists
them in another order on every run, so the netlist writer now sorts them, and characterisation ran
every delay job again on the sorted netlists rather than reusing the refinement's last runs. Against
the libraries made from the refinement's runs, no written number moved by more than 1.5e-6 of itself.
