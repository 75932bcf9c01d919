# Library run times

The constraint refinement of dfrtp_1 was run again on one 8-core machine on 2026-12-21, with the
commands that `make library` runs and other runs sharing the cores, so the times below are not those
of one `make library`. Only dfrtp_1's constraints were refined, since no arc's deck changed, and the
run folders of earlier runs were not on this machine, so every job was simulated.

| step | command | workers | started (UTC) | seconds |
|---|---|---|---|---|
| constraint refinement of dfrtp_1, both libraries | `FRAYGUARD_WORKERS=7 python -m frayguard refine-constraints --lib hd --lib hdll` | 7 | 04:16 | 2,909 |
| characterisation of hd's dfrtp_1, all corners | `python -m frayguard characterise --lib hd --corner all --cells dfrtp_1` | 8 | 05:14 | 376, with hdll's below |
| characterisation of hdll's dfrtp_1, all corners | `python -m frayguard characterise --lib hdll --corner all --cells dfrtp_1` | 8 | | |
| Liberty into liberty/ | `python -m frayguard liberty --lib hd --commit`, then hdll | 1 | 05:20 | 8 |
| constraint check | `FRAYGUARD_WORKERS=4 python -m frayguard check-constraints --lib hd --lib hdll` | 4 | 05:20 | 67 |
| timed path, both libraries, four corners | `FRAYGUARD_WORKERS=4 python -m frayguard path --lib hd --lib hdll` | 4 | 05:20 | 29 to 32 a corner of hd; hdll's ngspice runs were found in its run folders |

The refinement's jobs add up to 19,738 s for 13,220 points. Its third pass crowded the related-slew
axes of hd's and hdll's setup and hold groups, and the midpoints that each asked for beyond its room
were measured and then dropped (design review F18). The characterisations of dfrtp_1 took 2,311 CPU s
for both libraries, their constraint jobs at the kit's points found in the run folders of the
refinement's first pass. The other five cells were not characterised again: their committed tables
were assembled into the libraries as they stand.
