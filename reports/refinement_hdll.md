# Grid refinement, hdll

Written by `python -m frayguard refine` into liberty/grids/hdll.json. Each arc starts from the kit's
index values and is measured at the centre of every grid cell at every corner. An interval gains its
midpoint where a centre beside it misses by more than 2.5% or 1 ps, for at most three passes and 13 points
an axis. An arc whose worst centre then misses by more than 5% or 2 ps is left out of the library.

| cell | arc | grid | passes | worst centre | status |
|---|---|---|---|---|---|
| a21oi_2 | A1->Y negative_unate when (A2&!B1) | 11 x 13 | 1 | fall_transition at tt_025C_1v80_nbti30, slew 0.0380918 ns, load 0.0006693 pF: +3.25% (+0.871 ps) | written |
| a21oi_2 | A2->Y negative_unate when (A1&!B1) | 9 x 13 | 1 | cell_fall at tt_025C_1v80_nbti30, slew 0.202392 ns, load 0.0006693 pF: -2.42% (-1.527 ps) | written |
| a21oi_2 | B1->Y negative_unate when (!A1&!A2) | 13 x 13 | 2 | cell_fall at tt_025C_1v80_nbti30, slew 1.39384 ns, load 0.0037099 pF: -2.42% (-0.819 ps) | written |
| a21oi_2 | B1->Y negative_unate when (!A1&A2) | 13 x 13 | 2 | cell_fall at tt_025C_1v80_nbti30, slew 1.39384 ns, load 0.0037099 pF: -2.38% (-0.817 ps) | written |
| a21oi_2 | B1->Y negative_unate when (A1&!A2) | 13 x 13 | 2 | fall_transition at tt_025C_1v80, slew 0.0380918 ns, load 0.0010079 pF: +5.29% (+0.978 ps) | written |
| nand3_4 | A->Y negative_unate when (B&C) | 11 x 13 | 1 | cell_fall at tt_025C_1v80_nbti30, slew 0.863057 ns, load 0.00074515 pF: -2.46% (-1.596 ps) | written |
| nand3_4 | B->Y negative_unate when (A&C) | 11 x 13 | 1 | cell_fall at tt_025C_1v80_nbti30, slew 0.863057 ns, load 0.0193498 pF: -1.95% (-3.693 ps) | written |
| nand3_4 | C->Y negative_unate when (A&B) | 10 x 13 | 1 | fall_transition at tt_025C_1v80, slew 0.0878035 ns, load 0.00074515 pF: +2.09% (+0.772 ps) | written |
