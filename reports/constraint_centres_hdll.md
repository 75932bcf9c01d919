# Constraint centres, hdll

Written by `python -m frayguard centres`. Each constraint table keeps the kit's three-point axes and is
measured again at the centre of every grid cell at every corner, by the same bisection. The worst
centre of each table and corner is given against the value Liberty interpolates there.

| cell | constraint | table | corner | worst centre (ps) | measured there (ns) |
|---|---|---|---|---|---|
| dfrtp_1 | CLK min_pulse_width CLK | rise_constraint | tt_025C_1v80 | -17.52 | 0.3640 |
| dfrtp_1 | CLK min_pulse_width CLK | rise_constraint | tt_025C_1v80_nbti25 | -16.07 | 0.3756 |
| dfrtp_1 | CLK min_pulse_width CLK | rise_constraint | tt_025C_1v80_nbti30 | -15.39 | 0.3800 |
| dfrtp_1 | CLK min_pulse_width CLK | rise_constraint | tt_025C_1v80_pbti10 | -18.51 | 0.4588 |
| dfrtp_1 | CLK min_pulse_width CLK | fall_constraint | tt_025C_1v80 | +30.91 | 0.3502 |
| dfrtp_1 | CLK min_pulse_width CLK | fall_constraint | tt_025C_1v80_nbti25 | +38.16 | 0.5001 |
| dfrtp_1 | CLK min_pulse_width CLK | fall_constraint | tt_025C_1v80_nbti30 | +35.41 | 0.5533 |
| dfrtp_1 | CLK min_pulse_width CLK | fall_constraint | tt_025C_1v80_pbti10 | +36.84 | 0.3561 |
| dfrtp_1 | D setup_rising CLK | rise_constraint | tt_025C_1v80 | +8.52 | 0.1781 |
| dfrtp_1 | D setup_rising CLK | rise_constraint | tt_025C_1v80_nbti25 | +8.66 | 0.1316 |
| dfrtp_1 | D setup_rising CLK | rise_constraint | tt_025C_1v80_nbti30 | +8.01 | 0.1491 |
| dfrtp_1 | D setup_rising CLK | rise_constraint | tt_025C_1v80_pbti10 | +8.65 | 0.0988 |
| dfrtp_1 | D setup_rising CLK | fall_constraint | tt_025C_1v80 | +11.52 | 0.1351 |
| dfrtp_1 | D setup_rising CLK | fall_constraint | tt_025C_1v80_nbti25 | +14.34 | 0.2271 |
| dfrtp_1 | D setup_rising CLK | fall_constraint | tt_025C_1v80_nbti30 | +14.55 | 0.2582 |
| dfrtp_1 | D setup_rising CLK | fall_constraint | tt_025C_1v80_pbti10 | +9.15 | 0.1289 |
| dfrtp_1 | D hold_rising CLK | rise_constraint | tt_025C_1v80 | -4.48 | -0.1267 |
| dfrtp_1 | D hold_rising CLK | rise_constraint | tt_025C_1v80_nbti25 | -4.94 | -0.1296 |
| dfrtp_1 | D hold_rising CLK | rise_constraint | tt_025C_1v80_nbti30 | -4.80 | -0.1305 |
| dfrtp_1 | D hold_rising CLK | rise_constraint | tt_025C_1v80_pbti10 | -3.35 | -0.1672 |
| dfrtp_1 | D hold_rising CLK | fall_constraint | tt_025C_1v80 | -7.69 | -0.0672 |
| dfrtp_1 | D hold_rising CLK | fall_constraint | tt_025C_1v80_nbti25 | -12.63 | -0.1089 |
| dfrtp_1 | D hold_rising CLK | fall_constraint | tt_025C_1v80_nbti30 | -13.67 | -0.1209 |
| dfrtp_1 | D hold_rising CLK | fall_constraint | tt_025C_1v80_pbti10 | -5.91 | -0.0528 |
| dfrtp_1 | RESET_B recovery_rising CLK | rise_constraint | tt_025C_1v80 | +17.82 | -0.0903 |
| dfrtp_1 | RESET_B recovery_rising CLK | rise_constraint | tt_025C_1v80_nbti25 | +17.23 | -0.3319 |
| dfrtp_1 | RESET_B recovery_rising CLK | rise_constraint | tt_025C_1v80_nbti30 | +17.99 | -0.3702 |
| dfrtp_1 | RESET_B recovery_rising CLK | rise_constraint | tt_025C_1v80_pbti10 | +15.63 | -0.2484 |
| dfrtp_1 | RESET_B removal_rising CLK | rise_constraint | tt_025C_1v80 | -17.87 | 0.5995 |
| dfrtp_1 | RESET_B removal_rising CLK | rise_constraint | tt_025C_1v80_nbti25 | -10.46 | 0.9025 |
| dfrtp_1 | RESET_B removal_rising CLK | rise_constraint | tt_025C_1v80_nbti30 | +9.65 | 0.6109 |
| dfrtp_1 | RESET_B removal_rising CLK | rise_constraint | tt_025C_1v80_pbti10 | -17.95 | 0.7445 |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | fall_constraint | tt_025C_1v80 | -17.70 | 0.8323 |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | fall_constraint | tt_025C_1v80_nbti25 | +23.10 | 0.6811 |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | fall_constraint | tt_025C_1v80_nbti30 | +26.47 | 0.7551 |
| dfrtp_1 | RESET_B min_pulse_width RESET_B | fall_constraint | tt_025C_1v80_pbti10 | -17.32 | 0.8293 |
