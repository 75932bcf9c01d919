# Grid refinement, hdll

Written by `python -m frayguard refine` into liberty/grids/hdll.json. Each arc starts from the kit's
index values and is measured at the centre of every grid cell at every corner. An interval gains its
midpoint where a centre beside it misses by more than 2.5% or 1 ps, for at most three passes and 13 points
an axis. An arc whose worst centre at a corner then misses by more than 5% or 2 ps leaves its whole cell
out of that corner's library.

| cell | arc | grid | passes | worst centre | status |
|---|---|---|---|---|---|
| a21oi_2 | A1->Y negative_unate when (A2&!B1) | 11 x 13 | 1 | fall_transition at tt_025C_1v80_nbti30, slew 0.0380918 ns, load 0.0006693 pF: +3.25% (+0.871 ps) | passed |
| a21oi_2 | A2->Y negative_unate when (A1&!B1) | 9 x 13 | 1 | cell_fall at tt_025C_1v80_nbti30, slew 0.202392 ns, load 0.0006693 pF: -2.42% (-1.527 ps) | passed |
| a21oi_2 | B1->Y negative_unate when (!A1&!A2) | 13 x 13 | 2 | cell_fall at tt_025C_1v80_nbti30, slew 1.39384 ns, load 0.0037099 pF: -2.42% (-0.819 ps) | passed |
| a21oi_2 | B1->Y negative_unate when (!A1&A2) | 13 x 13 | 2 | cell_fall at tt_025C_1v80_nbti30, slew 1.39384 ns, load 0.0037099 pF: -2.38% (-0.817 ps) | passed |
| a21oi_2 | B1->Y negative_unate when (A1&!A2) | 13 x 13 | 2 | fall_transition at tt_025C_1v80, slew 0.0380918 ns, load 0.0010079 pF: +5.29% (+0.978 ps) | passed |
| mux2_1 | A0->X positive_unate when (!A1&!S) | 8 x 9 | 1 | cell_rise at tt_025C_1v80, slew 0.466527 ns, load 0.0006861 pF: -2.00% (-4.143 ps) | passed |
| mux2_1 | A0->X positive_unate when (A1&!S) | 9 x 13 | 2 | cell_rise at tt_025C_1v80, slew 0.466527 ns, load 0.00059305 pF: -1.99% (-4.081 ps) | passed |
| mux2_1 | A1->X positive_unate when (!A0&S) | 8 x 9 | 1 | fall_transition at tt_025C_1v80_pbti10, slew 0.863057 ns, load 0.0026337 pF: +1.98% (+1.823 ps) | passed |
| mux2_1 | A1->X positive_unate when (A0&S) | 9 x 13 | 2 | cell_rise at tt_025C_1v80, slew 0.466527 ns, load 0.00059305 pF: -1.93% (-4.060 ps) | passed |
| mux2_1 | S->X positive_unate when (!A0&A1) | 8 x 8 | 1 | fall_transition at tt_025C_1v80_pbti10, slew 0.863057 ns, load 0.0010583 pF: +1.67% (+1.193 ps) | passed |
| mux2_1 | S->X negative_unate when (A0&!A1) | 7 x 7 | 0 | fall_transition at tt_025C_1v80_nbti30, slew 1.07537 ns, load 0.0008722 pF: +1.91% (+2.139 ps) | passed |
| xor2_1 | A->X positive_unate when (!B) | 7 x 7 | 0 | cell_rise at tt_025C_1v80, slew 1.07537 ns, load 0.0007876 pF: -2.40% (-5.102 ps) | passed |
| xor2_1 | A->X negative_unate when (B) | 9 x 13 | 1 | fall_transition at tt_025C_1v80_nbti30, slew 0.0878035 ns, load 0.0006438 pF: +2.22% (+0.907 ps) | passed |
| xor2_1 | B->X positive_unate when (!A) | 9 x 13 | 2 | rise_transition at tt_025C_1v80, slew 0.466527 ns, load 0.0005719 pF: +1.82% (+2.049 ps) | passed |
| xor2_1 | B->X negative_unate when (A) | 11 x 13 | 1 | cell_fall at tt_025C_1v80_nbti30, slew 0.863057 ns, load 0.0006438 pF: -1.72% (-1.822 ps) | passed |
| nand3_4 | A->Y negative_unate when (B&C) | 11 x 13 | 1 | cell_fall at tt_025C_1v80_nbti30, slew 0.863057 ns, load 0.00074515 pF: -2.46% (-1.596 ps) | passed |
| nand3_4 | B->Y negative_unate when (A&C) | 11 x 13 | 1 | cell_fall at tt_025C_1v80_nbti30, slew 0.863057 ns, load 0.0193498 pF: -1.95% (-3.693 ps) | passed |
| nand3_4 | C->Y negative_unate when (A&B) | 10 x 13 | 1 | fall_transition at tt_025C_1v80, slew 0.0878035 ns, load 0.00074515 pF: +2.09% (+0.772 ps) | passed |
| ebufn_2 | A->Z positive_unate when (!TE_B) | 9 x 11 | 1 | fall_transition at tt_025C_1v80_nbti25, slew 0.863057 ns, load 0.0036325 pF: +2.29% (+1.688 ps) | passed |
| ebufn_2 | TE_B->Z negative_unate when (A) | 7 x 7 | 0 | cell_rise at tt_025C_1v80, slew 1.07537 ns, load 0.0038018 pF: -1.80% (-6.485 ps) | passed |
| ebufn_2 | TE_B->Z negative_unate when (!A) | 7 x 7 | 0 | cell_fall at tt_025C_1v80_pbti10, slew 1.07537 ns, load 0.0038018 pF: -1.83% (-7.828 ps) | passed |
| ebufn_2 | TE_B->Z positive_unate when (!A) | 8 x 13 | 1 | cell_rise at tt_025C_1v80_nbti30, slew 0.466527 ns, load 0.0036325 pF: -2.49% (-2.631 ps) | passed |
| ebufn_2 | TE_B->Z positive_unate when (A) | 10 x 13 | 2 | cell_fall at tt_025C_1v80, slew 0.0704682 ns, load 0.0036325 pF: -2.34% (-1.104 ps) | passed |
| dfrtp_1 | CLK->Q positive_unate when (D&RESET_B) | 7 x 7 | 0 | cell_rise at tt_025C_1v80, slew 1.07537 ns, load 0.0021848 pF: -1.34% (-6.962 ps) | passed |
| dfrtp_1 | CLK->Q negative_unate when (!D&RESET_B) | 7 x 7 | 0 | cell_fall at tt_025C_1v80, slew 1.07537 ns, load 0.0136355 pF: -1.29% (-8.142 ps) | passed |
| dfrtp_1 | RESET_B->Q positive_unate when (!CLK&!D) | 9 x 10 | 1 | fall_transition at tt_025C_1v80_nbti30, slew 0.558635 ns, load 0.0136355 pF: -2.02% (-3.298 ps) | passed |
| dfrtp_1 | RESET_B->Q positive_unate when (!CLK&D) | 9 x 10 | 1 | fall_transition at tt_025C_1v80_nbti30, slew 0.558635 ns, load 0.0136355 pF: -2.02% (-3.296 ps) | passed |
| dfrtp_1 | RESET_B->Q positive_unate when (CLK&!D) | 9 x 10 | 1 | fall_transition at tt_025C_1v80_nbti30, slew 1.28769 ns, load 0.000687275 pF: +1.99% (+1.388 ps) | passed |
| dfrtp_1 | RESET_B->Q positive_unate when (CLK&D) | 9 x 10 | 1 | fall_transition at tt_025C_1v80_nbti30, slew 1.28769 ns, load 0.000687275 pF: +1.99% (+1.388 ps) | passed |
