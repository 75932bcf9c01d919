# Grid refinement, hd

Written by `python -m frayguard refine` into liberty/grids/hd.json. Each arc starts from the kit's
index values and is measured at the centre of every grid cell at every corner. An interval gains its
midpoint where a centre beside it misses by more than 2.5% or 1 ps, for at most three passes and 13 points
an axis. An arc whose worst centre at a corner then misses by more than 5% or 2 ps leaves its whole cell
out of that corner's library.

| cell | arc | grid | passes | worst centre | status |
|---|---|---|---|---|---|
| a21oi_2 | A1->Y negative_unate | 13 x 13 | 2 | fall_transition at tt_025C_1v80, slew 0.0380918 ns, load 0.000690055 pF: +3.58% (+0.824 ps) | passed |
| a21oi_2 | A2->Y negative_unate | 10 x 13 | 1 | cell_fall at tt_025C_1v80_nbti30, slew 0.863057 ns, load 0.000690055 pF: -2.29% (-2.034 ps) | passed |
| a21oi_2 | B1->Y negative_unate | 13 x 13 | 2 | cell_fall at tt_025C_1v80_nbti30, slew 1.39384 ns, load 0.00438368 pF: -6.44% (-1.301 ps) | passed |
| mux2_1 | A0->X positive_unate | 9 x 10 | 1 | fall_transition at tt_025C_1v80_nbti30, slew 1.28769 ns, load 0.00296407 pF: +1.97% (+1.812 ps) | passed |
| mux2_1 | A1->X positive_unate | 9 x 10 | 1 | fall_transition at tt_025C_1v80_nbti30, slew 1.28769 ns, load 0.00296407 pF: +2.06% (+1.887 ps) | passed |
| mux2_1 | S->X positive_unate | 9 x 10 | 1 | fall_transition at tt_025C_1v80_nbti25, slew 0.863057 ns, load 0.000706213 pF: +1.68% (+1.120 ps) | passed |
| mux2_1 | S->X negative_unate | 7 x 7 | 0 | cell_fall at tt_025C_1v80_nbti25, slew 1.07537 ns, load 0.0169743 pF: -1.82% (-11.359 ps) | passed |
| xor2_1 | A->X positive_unate | 9 x 9 | 1 | fall_transition at tt_025C_1v80, slew 0.202392 ns, load 0.000993035 pF: +2.06% (+0.651 ps) | passed |
| xor2_1 | A->X negative_unate | 10 x 13 | 1 | fall_transition at tt_025C_1v80, slew 0.0878035 ns, load 0.0015378 pF: +2.22% (+0.888 ps) | passed |
| xor2_1 | B->X positive_unate | 9 x 10 | 1 | fall_transition at tt_025C_1v80, slew 0.202392 ns, load 0.000664345 pF: +3.05% (+0.927 ps) | passed |
| xor2_1 | B->X negative_unate | 11 x 13 | 1 | cell_fall at tt_025C_1v80_nbti30, slew 0.863057 ns, load 0.000664345 pF: -2.22% (-2.174 ps) | passed |
| nand3_4 | A->Y negative_unate | 13 x 13 | 2 | rise_transition at tt_025C_1v80, slew 0.0380918 ns, load 0.00239776 pF: +3.09% (+0.859 ps) | passed |
| nand3_4 | B->Y negative_unate | 11 x 13 | 1 | cell_fall at tt_025C_1v80_nbti30, slew 0.863057 ns, load 0.000766185 pF: -2.42% (-2.070 ps) | passed |
| nand3_4 | C->Y negative_unate | 11 x 13 | 1 | cell_fall at tt_025C_1v80_nbti30, slew 0.863057 ns, load 0.0234826 pF: -2.13% (-4.339 ps) | passed |
| ebufn_2 | A->Z positive_unate | 9 x 10 | 1 | cell_rise at tt_025C_1v80, slew 0.202392 ns, load 0.00344262 pF: -1.50% (-2.582 ps) | passed |
| ebufn_2 | TE_B->Z negative_unate | 8 x 9 | 1 | fall_transition at tt_025C_1v80_nbti30, slew 0.466527 ns, load 0.00363154 pF: +1.90% (+0.753 ps) | passed |
| ebufn_2 | TE_B->Z positive_unate | 9 x 13 | 1 | cell_rise at tt_025C_1v80_pbti10, slew 0.0878035 ns, load 0.00344262 pF: -2.45% (-1.910 ps) | passed |
| dfrtp_1 | CLK->Q non_unate | 7 x 7 | 0 | cell_rise at tt_025C_1v80, slew 1.07537 ns, load 0.002425 pF: -1.54% (-7.893 ps) | passed |
| dfrtp_1 | RESET_B->Q positive_unate | 11 x 13 | 3 | fall_transition at tt_025C_1v80_nbti30, slew 0.328365 ns, load 0.0453514 pF: +1.75% (+3.957 ps) | passed |
