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
| dfrtp_1 | CLK min_pulse_width CLK | 7 | 3 | rise_constraint | tt_025C_1v80 | -7.21 | -2.01 | 0.3591 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 7 | 3 | fall_constraint | tt_025C_1v80 | -7.93 | -1.25 | 0.6334 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 7 | 3 | rise_constraint | tt_025C_1v80_nbti25 | -7.15 | -1.94 | 0.3695 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 7 | 3 | fall_constraint | tt_025C_1v80_nbti25 | +4.48 | +1.03 | 0.4328 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 7 | 3 | rise_constraint | tt_025C_1v80_nbti30 | -6.77 | -1.82 | 0.3727 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 7 | 3 | fall_constraint | tt_025C_1v80_nbti30 | -8.07 | -0.84 | 0.9643 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 7 | 3 | rise_constraint | tt_025C_1v80_pbti10 | -7.98 | -1.76 | 0.4529 | within 5% or 2 ps |
| dfrtp_1 | CLK min_pulse_width CLK | 7 | 3 | fall_constraint | tt_025C_1v80_pbti10 | -8.62 | -1.36 | 0.6337 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 10 | 3 | rise_constraint | tt_025C_1v80 | -0.99 | -1.98 | 0.0501 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 10 | 3 | fall_constraint | tt_025C_1v80 | +1.22 | +4.20 | -0.0290 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 10 | 3 | rise_constraint | tt_025C_1v80_nbti25 | -0.76 | -0.91 | 0.0838 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 10 | 3 | fall_constraint | tt_025C_1v80_nbti25 | +1.41 | +3.49 | 0.0402 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 10 | 3 | rise_constraint | tt_025C_1v80_nbti30 | +0.39 | +0.86 | 0.0457 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 10 | 3 | fall_constraint | tt_025C_1v80_nbti30 | +1.46 | +2.47 | 0.0589 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 10 | 3 | rise_constraint | tt_025C_1v80_pbti10 | -0.85 | -2.81 | 0.0305 | within 5% or 2 ps |
| dfrtp_1 | D setup_rising CLK | 13 x 10 | 3 | fall_constraint | tt_025C_1v80_pbti10 | +0.91 | +2.93 | -0.0311 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 13 | 3 | rise_constraint | tt_025C_1v80 | -0.59 | -1.51 | -0.0393 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 13 | 3 | fall_constraint | tt_025C_1v80 | -1.10 | -3.10 | -0.0355 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 13 | 3 | rise_constraint | tt_025C_1v80_nbti25 | -0.62 | -1.49 | -0.0417 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 13 | 3 | fall_constraint | tt_025C_1v80_nbti25 | -1.23 | -34.23 | -0.0036 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 13 | 3 | rise_constraint | tt_025C_1v80_nbti30 | -0.62 | -1.47 | -0.0421 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 13 | 3 | fall_constraint | tt_025C_1v80_nbti30 | -1.36 | -10.37 | -0.0131 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 13 | 3 | rise_constraint | tt_025C_1v80_pbti10 | +0.85 | +1.79 | -0.0476 | within 5% or 2 ps |
| dfrtp_1 | D hold_rising CLK | 13 x 13 | 3 | fall_constraint | tt_025C_1v80_pbti10 | +0.99 | +2.65 | -0.0375 | within 5% or 2 ps |
| dfrtp_1 | RESET_B recovery_rising CLK | 13 x 11 | 3 | rise_constraint | tt_025C_1v80 | +1.32 | +4.45 | -0.0297 | within 5% or 2 ps |
| dfrtp_1 | RESET_B recovery_rising CLK | 13 x 11 | 3 | rise_constraint | tt_025C_1v80_nbti25 | +0.91 | +2.08 | 0.0438 | within 5% or 2 ps |
| dfrtp_1 | RESET_B recovery_rising CLK | 13 x 11 | 3 | rise_constraint | tt_025C_1v80_nbti30 | +0.80 | +2.04 | 0.0391 | within 5% or 2 ps |
| dfrtp_1 | RESET_B recovery_rising CLK | 13 x 11 | 3 | rise_constraint | tt_025C_1v80_pbti10 | +1.46 | +3.48 | -0.0418 | within 5% or 2 ps |
| dfrtp_1 | RESET_B removal_rising CLK | 8 x 6 | 3 | rise_constraint | tt_025C_1v80 | +4.75 | +1.62 | 0.2935 | within 5% or 2 ps |
| dfrtp_1 | RESET_B removal_rising CLK | 8 x 6 | 3 | rise_constraint | tt_025C_1v80_nbti25 | +6.05 | +1.46 | 0.4148 | within 5% or 2 ps |
| dfrtp_1 | RESET_B removal_rising CLK | 8 x 6 | 3 | rise_constraint | tt_025C_1v80_nbti30 | +6.57 | +1.44 | 0.4548 | within 5% or 2 ps |
| dfrtp_1 | RESET_B removal_rising CLK | 8 x 6 | 3 | rise_constraint | tt_025C_1v80_pbti10 | +5.07 | +1.67 | 0.3042 | within 5% or 2 ps |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | 6 | 2 | fall_constraint | tt_025C_1v80 | +5.88 | +1.75 | 0.3355 | within 5% or 2 ps |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | 6 | 2 | fall_constraint | tt_025C_1v80_nbti25 | +9.49 | +1.86 | 0.5111 | within 5% or 2 ps |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | 6 | 2 | fall_constraint | tt_025C_1v80_nbti30 | +10.12 | +1.78 | 0.5696 | within 5% or 2 ps |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | 6 | 2 | fall_constraint | tt_025C_1v80_pbti10 | +5.91 | +1.75 | 0.3383 | within 5% or 2 ps |
