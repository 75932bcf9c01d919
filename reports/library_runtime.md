# Library run times

dfrtp_1's constraint tables were characterised again on one 8-core machine on 2026-12-21, after every
constraint run came to write its stored bit with a clock pulse (design review F26), with the commands
that `make library` runs and other runs sharing the cores, so the times below are not those of one
`make library`. Only dfrtp_1's constraints were refined, since no other deck changed, and the run
folders of earlier runs were not on this machine, so every job was simulated.

| step | command | workers | started (UTC) | seconds |
|---|---|---|---|---|
| constraint refinement of dfrtp_1, both libraries | `FRAYGUARD_WORKERS=7 python -m frayguard refine-constraints --lib hd --lib hdll` | 7 | 22:00 | about 4,230 |
| characterisation of hd's dfrtp_1, all corners | `FRAYGUARD_WORKERS=1 python -m frayguard characterise --lib hd --corner all --cells dfrtp_1` | 1 | 22:39 | about 740, beside the refinement |
| characterisation of hdll's dfrtp_1, all corners | `FRAYGUARD_WORKERS=1 python -m frayguard characterise --lib hdll --corner all --cells dfrtp_1` | 1 | 22:59 | about 570, beside the refinement |
| both characterisations again, every job found in its run folder | `python -m frayguard characterise --lib hd --corner all --cells dfrtp_1`, then hdll | 8 | 23:17 | 3 |
| Liberty into liberty/ | `python -m frayguard liberty --lib hd --commit`, then hdll | 1 | 23:18 | 8 |
| constraint check | `make check-constraints` | 8 | 23:20 | 89 |

The refinement's 564 jobs add up to 28,327 s for 13,468 points. The two characterisations with one
worker ran before the refinement had written its grid file, so they stopped at the kit's points of
the old refined tables, after every job had run; the second pair assembled the tables from their run
folders. The five other cells were not characterised again: their committed tables were assembled
into the libraries as they stand, and every table but dfrtp_1's constraint tables came out the same.
