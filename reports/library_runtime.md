# Library run times

The whole library of this commit was built step by step on one 8-core machine on 2026-12-20, with the
commands that `make library` runs, and with runs sharing the cores, so the times below are not those of
one `make library`. Each run kept the run cache of the runs before it, and a job whose deck was
unchanged was read from its run folder rather than simulated again.

| step | command | workers | started (UTC) | seconds |
|---|---|---|---|---|
| refinement of the new cells | `python -m frayguard refine --lib hd --lib hdll --cells mux2_1 xor2_1 ebufn_2` | 8 | 11:20 | 1,300 |
| characterisation of a21oi_2 and nand3_4, all corners | `python -m frayguard characterise --lib hd --corner all --cells a21oi_2 nand3_4`, then hdll | 4 | 11:38 | 1,300 |
| refinement of hd a21oi_2 and mux2_1 again | `python -m frayguard refine --lib hd --cells a21oi_2 mux2_1` | 5 | 11:48 | 1,330 |
| characterisation, all cells and corners | `python -m frayguard characterise --lib hdll --corner all`, then hd | 3 and 8 | 12:02 | 110 |
| Liberty into liberty/ | `python -m frayguard liberty --lib hdll --commit`, then hd | 1 | 12:03 | 6 |

The refinement of the new cells took three passes. Its first pass had been simulated in earlier
attempts that stopped on a window that never closed and on an output that passed its last slew
threshold after the settling span (design review F4 and F5), so most of that pass came from the run
cache. hd a21oi_2 and mux2_1 were refined again after each table came to hold its largest value over
the side states (F8); a21oi_2's grids came out as before and mux2_1's A0 and A1 grids shrank from
13 × 13 to 9 × 10. The characterisation of every cell at every corner then found each delay job's
final grid in the run cache of the refinement or of the characterisation of a21oi_2 and nand3_4.
