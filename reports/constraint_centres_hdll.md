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
| dfrtp_1 | CLK min_pulse_width CLK | 6 | 2 | rise_constraint | tt_025C_1v80 | -6.01 | -1.83 | 0.3275 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 6 | 2 | fall_constraint | tt_025C_1v80 | +4.55 | +1.66 | 0.2747 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 6 | 2 | rise_constraint | tt_025C_1v80_nbti25 | -4.98 | -1.47 | 0.3398 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 6 | 2 | fall_constraint | tt_025C_1v80_nbti25 | +5.41 | +1.27 | 0.4242 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 6 | 2 | rise_constraint | tt_025C_1v80_nbti30 | -4.32 | -1.25 | 0.3444 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 6 | 2 | fall_constraint | tt_025C_1v80_nbti30 | +5.79 | +1.22 | 0.4770 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 6 | 2 | rise_constraint | tt_025C_1v80_pbti10 | +3.05 | +1.65 | 0.1847 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 6 | 2 | fall_constraint | tt_025C_1v80_pbti10 | +4.18 | +1.44 | 0.2900 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 9 | 3 | rise_constraint | tt_025C_1v80 | +1.53 | +2.94 | 0.0522 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 9 | 3 | fall_constraint | tt_025C_1v80 | +1.02 | +3.12 | 0.0328 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 9 | 3 | rise_constraint | tt_025C_1v80_nbti25 | +1.41 | +1.47 | 0.0959 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 9 | 3 | fall_constraint | tt_025C_1v80_nbti25 | +1.14 | +2.05 | 0.0556 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 9 | 3 | rise_constraint | tt_025C_1v80_nbti30 | +1.35 | +1.18 | 0.1142 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 9 | 3 | fall_constraint | tt_025C_1v80_nbti30 | +1.24 | +1.42 | 0.0869 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 9 | 3 | rise_constraint | tt_025C_1v80_pbti10 | +1.43 | +2.69 | 0.0531 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 9 | 3 | fall_constraint | tt_025C_1v80_pbti10 | +0.79 | +2.32 | 0.0341 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 10 | 3 | rise_constraint | tt_025C_1v80 | -0.62 | -1.48 | -0.0422 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 10 | 3 | fall_constraint | tt_025C_1v80 | -0.82 | -4.90 | 0.0167 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 10 | 3 | rise_constraint | tt_025C_1v80_nbti25 | +0.75 | +1.41 | -0.0531 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 10 | 3 | fall_constraint | tt_025C_1v80_nbti25 | -1.16 | -7.14 | -0.0162 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 10 | 3 | rise_constraint | tt_025C_1v80_nbti30 | +0.75 | +1.40 | -0.0534 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 10 | 3 | fall_constraint | tt_025C_1v80_nbti30 | -1.30 | -4.89 | -0.0267 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 10 | 3 | rise_constraint | tt_025C_1v80_pbti10 | +0.69 | +1.47 | -0.0472 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 10 | 3 | fall_constraint | tt_025C_1v80_pbti10 | +0.81 | +2.80 | -0.0288 | within 5% or 2 ps |
| dfrtp_1 | RESET_B recovery_rising CLK | 10 x 9 | 3 | rise_constraint | tt_025C_1v80 | +0.97 | +2.44 | -0.0397 | within 5% or 2 ps |
| dfrtp_1 | RESET_B recovery_rising CLK | 10 x 9 | 3 | rise_constraint | tt_025C_1v80_nbti25 | -2.88 | -0.95 | -0.3024 | within 5% or 2 ps |
| dfrtp_1 | RESET_B recovery_rising CLK | 10 x 9 | 3 | rise_constraint | tt_025C_1v80_nbti30 | -3.35 | -0.93 | -0.3591 | within 5% or 2 ps |
| dfrtp_1 | RESET_B recovery_rising CLK | 10 x 9 | 3 | rise_constraint | tt_025C_1v80_pbti10 | +1.67 | +2.32 | -0.0720 | within 5% or 2 ps |
| dfrtp_1 | RESET_B removal_rising CLK | 6 x 5 | 2 | rise_constraint | tt_025C_1v80 | +7.53 | +2.25 | 0.3340 | within 5% or 2 ps |
| dfrtp_1 | RESET_B removal_rising CLK | 6 x 5 | 2 | rise_constraint | tt_025C_1v80_nbti25 | +9.93 | +2.05 | 0.4842 | within 5% or 2 ps |
| dfrtp_1 | RESET_B removal_rising CLK | 6 x 5 | 2 | rise_constraint | tt_025C_1v80_nbti30 | +10.56 | +1.98 | 0.5346 | within 5% or 2 ps |
| dfrtp_1 | RESET_B removal_rising CLK | 6 x 5 | 2 | rise_constraint | tt_025C_1v80_pbti10 | +8.06 | +2.33 | 0.3458 | within 5% or 2 ps |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | 5 | 2 | fall_constraint | tt_025C_1v80 | -17.19 | -2.07 | 0.8308 | within 5% or 2 ps |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | 5 | 2 | fall_constraint | tt_025C_1v80_nbti25 | +8.35 | +1.46 | 0.5732 | within 5% or 2 ps |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | 5 | 2 | fall_constraint | tt_025C_1v80_nbti30 | +9.09 | +1.41 | 0.6456 | within 5% or 2 ps |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | 5 | 2 | fall_constraint | tt_025C_1v80_pbti10 | -17.81 | -2.15 | 0.8292 | within 5% or 2 ps |
