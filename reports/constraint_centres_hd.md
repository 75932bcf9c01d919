# Constraint centres, hd

Written by `python -m frayguard refine-constraints` into liberty/grids/hd.json. Each
constraint group starts from the kit's three-point axes and is measured at the centre of every grid
cell at every corner by the same search as its grid points, to an interval of at most 0.25 ps. An
interval gains its midpoint where a centre beside it misses by more than 2.5% or 1 ps, for at most
three passes and 13 points an axis. A table whose worst centre then misses 5% or 2 ps leaves the
cell out of that corner's library. The worst centre of each table at each corner is given against
the value Liberty interpolates there, on the final axes.

| cell | constraint | grid | passes | table | corner | worst centre (ps) | (%) | measured there (ns) | status |
|---|---|---|---|---|---|---|---|---|---|
| dfrtp_1 | CLK min_pulse_width CLK | 7 | 3 | rise_constraint | tt_025C_1v80 | -7.19 | -2.00 | 0.3590 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 7 | 3 | fall_constraint | tt_025C_1v80 | -8.03 | -1.27 | 0.6331 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 7 | 3 | rise_constraint | tt_025C_1v80_nbti25 | -7.12 | -1.93 | 0.3696 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 7 | 3 | fall_constraint | tt_025C_1v80_nbti25 | +4.54 | +1.05 | 0.4312 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 7 | 3 | rise_constraint | tt_025C_1v80_nbti30 | -6.73 | -1.80 | 0.3728 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 7 | 3 | fall_constraint | tt_025C_1v80_nbti30 | -8.39 | -0.87 | 0.9639 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 7 | 3 | rise_constraint | tt_025C_1v80_pbti10 | -7.73 | -1.71 | 0.4527 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 7 | 3 | fall_constraint | tt_025C_1v80_pbti10 | -8.92 | -1.41 | 0.6335 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 10 | 3 | rise_constraint | tt_025C_1v80 | -0.96 | -1.93 | 0.0498 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 10 | 3 | fall_constraint | tt_025C_1v80 | +1.19 | +9.51 | -0.0125 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 10 | 3 | rise_constraint | tt_025C_1v80_nbti25 | -0.49 | -2.14 | 0.0230 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 10 | 3 | fall_constraint | tt_025C_1v80_nbti25 | +1.50 | +2.43 | 0.0619 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 10 | 3 | rise_constraint | tt_025C_1v80_nbti30 | -0.71 | -0.79 | 0.0896 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 10 | 3 | fall_constraint | tt_025C_1v80_nbti30 | +1.41 | +1.72 | 0.0822 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 10 | 3 | rise_constraint | tt_025C_1v80_pbti10 | -0.85 | -2.83 | 0.0301 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 10 | 3 | fall_constraint | tt_025C_1v80_pbti10 | +0.83 | +8.43 | 0.0099 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 13 | 3 | rise_constraint | tt_025C_1v80 | -0.58 | -1.49 | -0.0387 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 13 | 3 | fall_constraint | tt_025C_1v80 | -0.98 | -2.67 | 0.0369 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 13 | 3 | rise_constraint | tt_025C_1v80_nbti25 | -0.61 | -1.49 | -0.0408 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 13 | 3 | fall_constraint | tt_025C_1v80_nbti25 | -1.28 | -18.69 | 0.0068 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 13 | 3 | rise_constraint | tt_025C_1v80_nbti30 | -0.62 | -1.50 | -0.0410 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 13 | 3 | fall_constraint | tt_025C_1v80_nbti30 | -1.35 | -67.13 | -0.0020 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 13 | 3 | rise_constraint | tt_025C_1v80_pbti10 | +0.85 | +1.82 | -0.0468 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 13 | 3 | fall_constraint | tt_025C_1v80_pbti10 | +0.97 | +3.91 | -0.0248 | within 5% or 2 ps |
| dfrtp_1 | RESET_B recovery_rising CLK | 13 x 11 | 3 | rise_constraint | tt_025C_1v80 | +1.29 | +3.57 | -0.0362 | within 5% or 2 ps |
| dfrtp_1 | RESET_B recovery_rising CLK | 13 x 11 | 3 | rise_constraint | tt_025C_1v80_nbti25 | +0.78 | +4.51 | 0.0174 | within 5% or 2 ps |
| dfrtp_1 | RESET_B recovery_rising CLK | 13 x 11 | 3 | rise_constraint | tt_025C_1v80_nbti30 | +0.78 | +3.27 | -0.0239 | within 5% or 2 ps |
| dfrtp_1 | RESET_B recovery_rising CLK | 13 x 11 | 3 | rise_constraint | tt_025C_1v80_pbti10 | +1.17 | +2.42 | -0.0481 | within 5% or 2 ps |
| dfrtp_1 | RESET_B removal_rising CLK | 13 x 6 | 3 | rise_constraint | tt_025C_1v80 | +6.41 | +2.05 | 0.3124 | within 5% or 2 ps |
| dfrtp_1 | RESET_B removal_rising CLK | 13 x 6 | 3 | rise_constraint | tt_025C_1v80_nbti25 | +9.17 | +2.09 | 0.4383 | within 5% or 2 ps |
| dfrtp_1 | RESET_B removal_rising CLK | 13 x 6 | 3 | rise_constraint | tt_025C_1v80_nbti30 | +10.01 | +2.08 | 0.4800 | within 5% or 2 ps |
| dfrtp_1 | RESET_B removal_rising CLK | 13 x 6 | 3 | rise_constraint | tt_025C_1v80_pbti10 | +6.86 | +2.11 | 0.3248 | within 5% or 2 ps |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | 6 | 2 | fall_constraint | tt_025C_1v80 | +5.49 | +1.68 | 0.3272 | within 5% or 2 ps |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | 6 | 2 | fall_constraint | tt_025C_1v80_nbti25 | +8.77 | +1.76 | 0.4973 | within 5% or 2 ps |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | 6 | 2 | fall_constraint | tt_025C_1v80_nbti30 | +9.80 | +1.77 | 0.5535 | within 5% or 2 ps |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | 6 | 2 | fall_constraint | tt_025C_1v80_pbti10 | +5.64 | +1.71 | 0.3300 | within 5% or 2 ps |
