# Constraint centres, hd

Written by `python -m frayguard centres`. Each constraint table keeps the kit's three-point axes and is
measured again at the centre of every grid cell at every corner, by the same bisection. The worst
centre of each table and corner is given against the value Liberty interpolates there.

| cell | constraint | table | corner | worst centre (ps) | measured there (ns) |
|---|---|---|---|---|---|
| dfrtp_1 | CLK min_pulse_width CLK | rise_constraint | tt_025C_1v80 | -21.00 | 0.3957 |
| dfrtp_1 | CLK min_pulse_width CLK | rise_constraint | tt_025C_1v80_nbti25 | -20.64 | 0.4050 |
| dfrtp_1 | CLK min_pulse_width CLK | rise_constraint | tt_025C_1v80_nbti30 | -20.58 | 0.4085 |
| dfrtp_1 | CLK min_pulse_width CLK | rise_constraint | tt_025C_1v80_pbti10 | -23.01 | 0.5167 |
| dfrtp_1 | CLK min_pulse_width CLK | fall_constraint | tt_025C_1v80 | -21.00 | 0.7406 |
| dfrtp_1 | CLK min_pulse_width CLK | fall_constraint | tt_025C_1v80_nbti25 | +46.07 | 0.4797 |
| dfrtp_1 | CLK min_pulse_width CLK | fall_constraint | tt_025C_1v80_nbti30 | +50.92 | 0.5176 |
| dfrtp_1 | CLK min_pulse_width CLK | fall_constraint | tt_025C_1v80_pbti10 | -24.41 | 0.7369 |
| dfrtp_1 | D setup_rising CLK | rise_constraint | tt_025C_1v80 | +12.72 | 0.1721 |
| dfrtp_1 | D setup_rising CLK | rise_constraint | tt_025C_1v80_nbti25 | +12.68 | 0.1972 |
| dfrtp_1 | D setup_rising CLK | rise_constraint | tt_025C_1v80_nbti30 | +12.24 | 0.2084 |
| dfrtp_1 | D setup_rising CLK | rise_constraint | tt_025C_1v80_pbti10 | +10.86 | 0.2259 |
| dfrtp_1 | D setup_rising CLK | fall_constraint | tt_025C_1v80 | +11.71 | 0.1427 |
| dfrtp_1 | D setup_rising CLK | fall_constraint | tt_025C_1v80_nbti25 | +18.58 | 0.2294 |
| dfrtp_1 | D setup_rising CLK | fall_constraint | tt_025C_1v80_nbti30 | +19.39 | 0.2572 |
| dfrtp_1 | D setup_rising CLK | fall_constraint | tt_025C_1v80_pbti10 | +10.59 | 0.1310 |
| dfrtp_1 | D hold_rising CLK | rise_constraint | tt_025C_1v80 | +9.36 | -0.0332 |
| dfrtp_1 | D hold_rising CLK | rise_constraint | tt_025C_1v80_nbti25 | +6.64 | -0.0448 |
| dfrtp_1 | D hold_rising CLK | rise_constraint | tt_025C_1v80_nbti30 | -6.51 | -0.1272 |
| dfrtp_1 | D hold_rising CLK | rise_constraint | tt_025C_1v80_pbti10 | +7.04 | 0.0012 |
| dfrtp_1 | D hold_rising CLK | fall_constraint | tt_025C_1v80 | -6.82 | -0.0768 |
| dfrtp_1 | D hold_rising CLK | fall_constraint | tt_025C_1v80_nbti25 | -14.01 | -0.1246 |
| dfrtp_1 | D hold_rising CLK | fall_constraint | tt_025C_1v80_nbti30 | -15.22 | -0.1368 |
| dfrtp_1 | D hold_rising CLK | fall_constraint | tt_025C_1v80_pbti10 | +5.81 | -0.3001 |
| dfrtp_1 | RESET_B recovery_rising CLK | rise_constraint | tt_025C_1v80 | +27.67 | -0.0166 |
| dfrtp_1 | RESET_B recovery_rising CLK | rise_constraint | tt_025C_1v80_nbti25 | +25.73 | -0.1236 |
| dfrtp_1 | RESET_B recovery_rising CLK | rise_constraint | tt_025C_1v80_nbti30 | +25.13 | -0.1575 |
| dfrtp_1 | RESET_B recovery_rising CLK | rise_constraint | tt_025C_1v80_pbti10 | +24.41 | 0.0012 |
| dfrtp_1 | RESET_B removal_rising CLK | rise_constraint | tt_025C_1v80 | -26.86 | 0.6476 |
| dfrtp_1 | RESET_B removal_rising CLK | rise_constraint | tt_025C_1v80_nbti25 | -22.22 | 0.8703 |
| dfrtp_1 | RESET_B removal_rising CLK | rise_constraint | tt_025C_1v80_nbti30 | -18.95 | 0.9282 |
| dfrtp_1 | RESET_B removal_rising CLK | rise_constraint | tt_025C_1v80_pbti10 | -25.88 | 0.6617 |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | fall_constraint | tt_025C_1v80 | -21.48 | 0.8971 |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | fall_constraint | tt_025C_1v80_nbti25 | +20.42 | 0.6645 |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | fall_constraint | tt_025C_1v80_nbti30 | +23.94 | 0.7271 |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | fall_constraint | tt_025C_1v80_pbti10 | -24.27 | 0.8907 |
