# Constraint centres, hdll

Written by `python -m frayguard refine-constraints` into liberty/grids/hdll.json. Each
constraint group starts from the kit's three-point axes and is measured at the centre of every grid
cell at every corner by the same search as its grid points, to an interval of at most 0.25 ps. An
interval gains its midpoint where a centre beside it misses by more than 2.5% or 1 ps, for at most
three passes and 13 points an axis. A table whose worst centre then misses 5% or 2 ps leaves the
cell out of that corner's library. The worst centre of each table at each corner is given against
the value Liberty interpolates there, on the final axes.

| cell | constraint | grid | passes | table | corner | worst centre (ps) | (%) | measured there (ns) | status |
|---|---|---|---|---|---|---|---|---|---|
| dfrtp_1 | CLK min_pulse_width CLK | 6 | 2 | rise_constraint | tt_025C_1v80 | -5.97 | -1.82 | 0.3275 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 6 | 2 | fall_constraint | tt_025C_1v80 | +4.57 | +1.67 | 0.2729 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 6 | 2 | rise_constraint | tt_025C_1v80_nbti25 | -4.88 | -1.43 | 0.3401 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 6 | 2 | fall_constraint | tt_025C_1v80_nbti25 | +5.39 | +1.28 | 0.4216 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 6 | 2 | rise_constraint | tt_025C_1v80_nbti30 | -4.14 | -1.20 | 0.3448 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 6 | 2 | fall_constraint | tt_025C_1v80_nbti30 | +5.83 | +1.23 | 0.4739 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 6 | 2 | rise_constraint | tt_025C_1v80_pbti10 | -6.25 | -1.56 | 0.4003 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 6 | 2 | fall_constraint | tt_025C_1v80_pbti10 | +4.26 | +1.48 | 0.2873 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 9 | 3 | rise_constraint | tt_025C_1v80 | +1.54 | +3.01 | 0.0512 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 9 | 3 | fall_constraint | tt_025C_1v80 | +0.82 | +4.15 | -0.0198 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 9 | 3 | rise_constraint | tt_025C_1v80_nbti25 | +1.42 | +1.54 | 0.0919 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 9 | 3 | fall_constraint | tt_025C_1v80_nbti25 | +2.82 | +1.43 | 0.1979 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 9 | 3 | rise_constraint | tt_025C_1v80_nbti30 | +1.32 | +1.21 | 0.1088 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 9 | 3 | fall_constraint | tt_025C_1v80_nbti30 | +3.08 | +1.35 | 0.2281 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 9 | 3 | rise_constraint | tt_025C_1v80_pbti10 | +1.40 | +2.70 | 0.0519 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 9 | 3 | fall_constraint | tt_025C_1v80_pbti10 | +2.30 | +2.00 | 0.1155 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 10 | 3 | rise_constraint | tt_025C_1v80 | +0.64 | +2.23 | -0.0285 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 10 | 3 | fall_constraint | tt_025C_1v80 | -0.87 | -3.35 | 0.0259 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 10 | 3 | rise_constraint | tt_025C_1v80_nbti25 | +0.75 | +1.45 | -0.0520 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 10 | 3 | fall_constraint | tt_025C_1v80_nbti25 | -1.32 | -3.09 | -0.0426 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 10 | 3 | rise_constraint | tt_025C_1v80_nbti30 | +0.73 | +1.40 | -0.0520 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 10 | 3 | fall_constraint | tt_025C_1v80_nbti30 | -1.22 | -8.55 | -0.0143 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 10 | 3 | rise_constraint | tt_025C_1v80_pbti10 | +0.70 | +1.52 | -0.0462 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 10 | 3 | fall_constraint | tt_025C_1v80_pbti10 | +0.93 | +5.71 | -0.0163 | within 5% or 2 ps |
| dfrtp_1 | RESET_B recovery_rising CLK | 10 x 9 | 3 | rise_constraint | tt_025C_1v80 | +1.86 | +2.21 | -0.0841 | within 5% or 2 ps |
| dfrtp_1 | RESET_B recovery_rising CLK | 10 x 9 | 3 | rise_constraint | tt_025C_1v80_nbti25 | -3.96 | -1.27 | -0.3126 | within 5% or 2 ps |
| dfrtp_1 | RESET_B recovery_rising CLK | 10 x 9 | 3 | rise_constraint | tt_025C_1v80_nbti30 | -4.32 | -1.25 | -0.3441 | within 5% or 2 ps |
| dfrtp_1 | RESET_B recovery_rising CLK | 10 x 9 | 3 | rise_constraint | tt_025C_1v80_pbti10 | +1.97 | +2.45 | -0.0805 | within 5% or 2 ps |
| dfrtp_1 | RESET_B removal_rising CLK | 5 x 6 | 2 | rise_constraint | tt_025C_1v80 | +6.36 | +1.91 | 0.3328 | within 5% or 2 ps |
| dfrtp_1 | RESET_B removal_rising CLK | 5 x 6 | 2 | rise_constraint | tt_025C_1v80_nbti25 | +8.89 | +1.82 | 0.4888 | within 5% or 2 ps |
| dfrtp_1 | RESET_B removal_rising CLK | 5 x 6 | 2 | rise_constraint | tt_025C_1v80_nbti30 | +9.63 | +1.78 | 0.5415 | within 5% or 2 ps |
| dfrtp_1 | RESET_B removal_rising CLK | 5 x 6 | 2 | rise_constraint | tt_025C_1v80_pbti10 | +6.64 | +1.92 | 0.3461 | within 5% or 2 ps |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | 5 | 2 | fall_constraint | tt_025C_1v80 | -16.72 | -2.06 | 0.8129 | within 5% or 2 ps |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | 5 | 2 | fall_constraint | tt_025C_1v80_nbti25 | +8.06 | +1.45 | 0.5567 | within 5% or 2 ps |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | 5 | 2 | fall_constraint | tt_025C_1v80_nbti30 | +8.87 | +1.42 | 0.6263 | within 5% or 2 ps |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | 5 | 2 | fall_constraint | tt_025C_1v80_pbti10 | -17.34 | -2.14 | 0.8111 | within 5% or 2 ps |
