# Grid refinement, hd

Written by `python -m frayguard refine` into liberty/grids/hd.json. Each arc starts from the kit's
index values and is measured at the centre of every grid cell at every corner. An interval gains its
midpoint where a centre beside it misses by more than 2.5% or 1 ps, for at most three passes and 13 points
an axis. An arc whose worst centre then misses by more than 5% or 2 ps is left out of the library.

| cell | arc | grid | passes | worst centre | status |
|---|---|---|---|---|---|
| a21oi_2 | A1->Y negative_unate | 13 x 13 | 2 | fall_transition at tt_025C_1v80, slew 0.0380918 ns, load 0.000690055 pF: +3.58% (+0.824 ps) | written |
| a21oi_2 | A2->Y negative_unate | 10 x 13 | 1 | cell_fall at tt_025C_1v80_nbti30, slew 0.863057 ns, load 0.000690055 pF: -2.29% (-2.034 ps) | written |
| a21oi_2 | B1->Y negative_unate | 13 x 13 | 2 | cell_fall at tt_025C_1v80_nbti30, slew 1.39384 ns, load 0.00438368 pF: -6.44% (-1.301 ps) | written |
| nand3_4 | A->Y negative_unate | 13 x 13 | 2 | rise_transition at tt_025C_1v80, slew 0.0380918 ns, load 0.00239776 pF: +3.09% (+0.859 ps) | written |
| nand3_4 | B->Y negative_unate | 11 x 13 | 1 | cell_fall at tt_025C_1v80_nbti30, slew 0.863057 ns, load 0.000766185 pF: -2.42% (-2.070 ps) | written |
| nand3_4 | C->Y negative_unate | 11 x 13 | 1 | cell_fall at tt_025C_1v80_nbti30, slew 0.863057 ns, load 0.0234826 pF: -2.13% (-4.339 ps) | written |
