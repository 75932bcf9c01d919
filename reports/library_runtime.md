# Library run times

The constraint refinement of dfrtp_1 was run step by step on one 8-core machine on
2026-12-20 and 21, with the commands that `make library` runs and other runs sharing the cores, so the
times below are not those of one `make library`. Only dfrtp_1's constraints were refined, since no
arc's deck changed.

| step | command | workers | started (UTC) | seconds |
|---|---|---|---|---|
| constraint refinement of dfrtp_1, both libraries | `python -m frayguard refine-constraints --lib hd --lib hdll --cells dfrtp_1` | 8 | 00:26 | 1,511 |
| characterisation of hd, all cells and corners | `python -m frayguard characterise --lib hd --corner all` | 8 | 00:52 | 4 |
| characterisation of hdll, all cells and corners | `python -m frayguard characterise --lib hdll --corner all` | 8 | 00:52 | 4 |
| Liberty into liberty/ | `python -m frayguard liberty --lib hd --commit`, then hdll | 1 | 00:52 | 4 |

The first attempt of the refinement, from 23:53, stalled in its third pass when a search round of 64
centres overfilled the pipes to ngspice (design review F17), and is not in the table. The second
attempt, after the fix, replayed every session that had ended from its run folder and simulated the
rest, in 10,731 CPU s. The jobs of both attempts add up to 19,248 s for 12,244 points, 2.71 s a point at
the kit's points with their wide brackets and 1.51 s at the 11,620 points that refinement added, each
bracketed about its predicted value. Every job of the characterisations was found in the run cache,
dfrtp_1's constraint jobs among them, since they are the refinement's first jobs.
