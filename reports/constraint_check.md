# Constraint check

Written by `python -m frayguard check-constraints --lib hd --lib hdll --report reports/constraint_check.md` in 89 s.

We check the written constraints of dfrtp_1 with ngspice runs of our own, which share no stimulus, search or classification code with the characteriser. Each table is read at its middle grid point (index n // 2 of an axis of n points) and at the centre of the grid cell just below it (the midpoints of the intervals from index n // 2 - 1 to n // 2). The flop is run in every side state at the middle point's written value and 10% short of it (value - 0.1 x |value|), and at the centre about Liberty's value there. Every run is judged in numpy from its waveform.

- Inputs are straight ramps, and offsets are taken between their input threshold points. A pulse narrower than its ramp is a runt, whose two ramps are clipped where they meet.
- Q carries the first load index of the CLK to Q tables, and the stored bit at t=0 is set by an initial condition.
- A step passes when Q is past its threshold towards the new level at the strobe, 3 reference delays after the last edge, and its delay from the capturing edge is at most 10% longer than the reference run's.
- Removal passes while Q stays below its threshold up to the strobe.
- A table passes when every state passes at the written value and at least one fails 10% short of it.
- At a centre, V is Liberty's linear interpolation of the written table (bilinear for two axes) and tol is the larger of 5% of |V| and 2 ps. The centre passes when every state passes at V + tol and at least one fails at V - tol, so the true constraint there lies within tol of V.

The point gives the slews of the related and the constrained pin. The worst push-out is the largest delay increase over the reference at the written value.

## Middle grid points

| library | corner | table | point (ns) | written (ns) | at value | 10% short | worst push-out |
|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | D setup_rising rise_constraint | (0.3775, 0.5) | 0.1138 | pass | fails (push-out +20.4%, 1.800 V at the strobe) | +9.8% |
| hd | tt_025C_1v80 | D setup_rising fall_constraint | (0.3775, 0.5) | 0.2428 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80 | D hold_rising rise_constraint | (0.5, 0.3775) | -0.0609 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.8% |
| hd | tt_025C_1v80 | D hold_rising fall_constraint | (0.5, 0.3775) | -0.0814 | pass | fails (push-out +13.7%, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80 | RESET_B recovery_rising rise_constraint | (0.43875, 0.875) | -0.1104 | pass | fails (push-out +10.8%, 1.800 V at the strobe) | +10.0% |
| hd | tt_025C_1v80 | RESET_B removal_rising rise_constraint | (0.5, 0.5) | 0.5509 | pass | fails (Q peaks at 1.800 V) | Q peak 0.003 V |
| hd | tt_025C_1v80 | CLK min_pulse_width rise_constraint | (0.255) | 0.2366 | pass | fails (D=0: push-out +14.9%, -0.000 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.8% |
| hd | tt_025C_1v80 | CLK min_pulse_width fall_constraint | (0.255) | 0.3617 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.9% |
| hd | tt_025C_1v80 | RESET_B min_pulse_width fall_constraint | (0.5) | 0.6115 | pass | fails (CLK=0 D=0: push-out +10.8%, 1.800 V at the strobe; CLK=0 D=1: push-out +10.8%, 1.800 V at the strobe; CLK=1 D=0: push-out +10.2%, 1.800 V at the strobe; CLK=1 D=1: push-out +10.2%, 1.800 V at the strobe) | +2.6% |
| hd | tt_025C_1v80_nbti25 | D setup_rising rise_constraint | (0.3775, 0.5) | 0.1327 | pass | fails (push-out +17.8%, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_nbti25 | D setup_rising fall_constraint | (0.3775, 0.5) | 0.3640 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_nbti25 | D hold_rising rise_constraint | (0.5, 0.3775) | -0.0651 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_nbti25 | D hold_rising fall_constraint | (0.5, 0.3775) | -0.1441 | pass | fails (push-out +14.2%, 1.800 V at the strobe) | +10.0% |
| hd | tt_025C_1v80_nbti25 | RESET_B recovery_rising rise_constraint | (0.43875, 0.875) | -0.2143 | pass | fails (push-out +11.8%, 1.800 V at the strobe) | +10.0% |
| hd | tt_025C_1v80_nbti25 | RESET_B removal_rising rise_constraint | (0.5, 0.5) | 0.7070 | pass | fails (Q peaks at 1.800 V) | Q peak 0.848 V |
| hd | tt_025C_1v80_nbti25 | CLK min_pulse_width rise_constraint | (0.255) | 0.2534 | pass | fails (D=1: no Q edge, 0.000 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_nbti25 | CLK min_pulse_width fall_constraint | (0.255) | 0.4786 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.5% |
| hd | tt_025C_1v80_nbti25 | RESET_B min_pulse_width fall_constraint | (0.5) | 0.8661 | pass | fails (CLK=1 D=0: push-out +3.5%, 1.800 V at the strobe; CLK=1 D=1: push-out +3.5%, 1.800 V at the strobe) | +0.0% |
| hd | tt_025C_1v80_nbti30 | D setup_rising rise_constraint | (0.3775, 0.5) | 0.1407 | pass | fails (push-out +16.6%, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_nbti30 | D setup_rising fall_constraint | (0.3775, 0.5) | 0.3973 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_nbti30 | D hold_rising rise_constraint | (0.5, 0.3775) | -0.0655 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_nbti30 | D hold_rising fall_constraint | (0.5, 0.3775) | -0.1588 | pass | fails (push-out +14.3%, 1.800 V at the strobe) | +10.0% |
| hd | tt_025C_1v80_nbti30 | RESET_B recovery_rising rise_constraint | (0.43875, 0.875) | -0.2480 | pass | fails (push-out +12.2%, 1.800 V at the strobe) | +10.0% |
| hd | tt_025C_1v80_nbti30 | RESET_B removal_rising rise_constraint | (0.5, 0.5) | 0.7544 | pass | fails (Q peaks at 1.800 V) | Q peak 0.000 V |
| hd | tt_025C_1v80_nbti30 | CLK min_pulse_width rise_constraint | (0.255) | 0.2613 | pass | fails (D=1: no Q edge, 0.000 V at the strobe) | +10.0% |
| hd | tt_025C_1v80_nbti30 | CLK min_pulse_width fall_constraint | (0.255) | 0.5160 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.5% |
| hd | tt_025C_1v80_nbti30 | RESET_B min_pulse_width fall_constraint | (0.5) | 0.9370 | pass | fails (CLK=1 D=0: push-out +1.3%, 1.800 V at the strobe; CLK=1 D=1: push-out +1.3%, 1.800 V at the strobe) | +0.0% |
| hd | tt_025C_1v80_pbti10 | D setup_rising rise_constraint | (0.3775, 0.5) | 0.1306 | pass | fails (push-out +22.3%, 1.800 V at the strobe) | +9.8% |
| hd | tt_025C_1v80_pbti10 | D setup_rising fall_constraint | (0.3775, 0.5) | 0.2245 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_pbti10 | D hold_rising rise_constraint | (0.5, 0.3775) | -0.0606 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.8% |
| hd | tt_025C_1v80_pbti10 | D hold_rising fall_constraint | (0.5, 0.3775) | -0.0489 | pass | fails (push-out +11.7%, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_pbti10 | RESET_B recovery_rising rise_constraint | (0.43875, 0.875) | -0.1126 | pass | fails (push-out +10.9%, 1.800 V at the strobe) | +10.0% |
| hd | tt_025C_1v80_pbti10 | RESET_B removal_rising rise_constraint | (0.5, 0.5) | 0.5860 | pass | fails (Q peaks at 1.800 V) | Q peak 0.007 V |
| hd | tt_025C_1v80_pbti10 | CLK min_pulse_width rise_constraint | (0.255) | 0.2704 | pass | fails (D=0: push-out +20.3%, 0.000 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.8% |
| hd | tt_025C_1v80_pbti10 | CLK min_pulse_width fall_constraint | (0.255) | 0.3664 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.2% |
| hd | tt_025C_1v80_pbti10 | RESET_B min_pulse_width fall_constraint | (0.5) | 0.6107 | pass | fails (CLK=0 D=0: push-out +14.6%, 1.800 V at the strobe; CLK=0 D=1: push-out +14.6%, 1.800 V at the strobe; CLK=1 D=0: push-out +14.1%, 1.800 V at the strobe; CLK=1 D=1: push-out +14.1%, 1.800 V at the strobe) | +3.8% |
| hdll | tt_025C_1v80 | D setup_rising rise_constraint | (0.625, 0.3775) | 0.0846 | pass | fails (push-out +18.7%, 1.800 V at the strobe) | +9.8% |
| hdll | tt_025C_1v80 | D setup_rising fall_constraint | (0.625, 0.3775) | 0.1498 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.8% |
| hdll | tt_025C_1v80 | D hold_rising rise_constraint | (0.5, 0.5) | -0.0728 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.7% |
| hdll | tt_025C_1v80 | D hold_rising fall_constraint | (0.5, 0.5) | -0.1052 | pass | fails (push-out +14.6%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80 | RESET_B recovery_rising rise_constraint | (0.3775, 1) | -0.1287 | pass | fails (push-out +11.2%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80 | RESET_B removal_rising rise_constraint | (0.255, 0.5) | 0.4763 | pass | fails (Q peaks at 1.800 V) | Q peak 0.004 V |
| hdll | tt_025C_1v80 | CLK min_pulse_width rise_constraint | (0.5) | 0.2798 | pass | fails (D=0: push-out +17.8%, -0.000 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80 | CLK min_pulse_width fall_constraint | (0.5) | 0.4950 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.1% |
| hdll | tt_025C_1v80 | RESET_B min_pulse_width fall_constraint | (0.255) | 0.4412 | pass | fails (CLK=1 D=0: push-out -0.0%, 1.800 V at the strobe; CLK=1 D=1: push-out -0.0%, 1.800 V at the strobe) | +0.0% |
| hdll | tt_025C_1v80_nbti25 | D setup_rising rise_constraint | (0.625, 0.3775) | 0.1085 | pass | fails (push-out +14.9%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_nbti25 | D setup_rising fall_constraint | (0.625, 0.3775) | 0.2573 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.8% |
| hdll | tt_025C_1v80_nbti25 | D hold_rising rise_constraint | (0.5, 0.5) | -0.0758 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.8% |
| hdll | tt_025C_1v80_nbti25 | D hold_rising fall_constraint | (0.5, 0.5) | -0.1652 | pass | fails (push-out +15.0%, 1.800 V at the strobe) | +9.9% |
| hdll | tt_025C_1v80_nbti25 | RESET_B recovery_rising rise_constraint | (0.3775, 1) | -0.2511 | pass | fails (push-out +12.5%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_nbti25 | RESET_B removal_rising rise_constraint | (0.255, 0.5) | 0.6469 | pass | fails (Q peaks at 1.800 V) | Q peak 0.001 V |
| hdll | tt_025C_1v80_nbti25 | CLK min_pulse_width rise_constraint | (0.5) | 0.2949 | pass | fails (D=0: push-out +14.3%, -0.000 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.9% |
| hdll | tt_025C_1v80_nbti25 | CLK min_pulse_width fall_constraint | (0.5) | 0.6604 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.0% |
| hdll | tt_025C_1v80_nbti25 | RESET_B min_pulse_width fall_constraint | (0.255) | 0.6622 | pass | fails (CLK=1 D=0: push-out +0.0%, 1.800 V at the strobe; CLK=1 D=1: push-out +0.0%, 1.800 V at the strobe) | +0.0% |
| hdll | tt_025C_1v80_nbti30 | D setup_rising rise_constraint | (0.625, 0.3775) | 0.1201 | pass | fails (push-out +14.0%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_nbti30 | D setup_rising fall_constraint | (0.625, 0.3775) | 0.2911 | pass | fails (no Q edge, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_nbti30 | D hold_rising rise_constraint | (0.5, 0.5) | -0.0760 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.4% |
| hdll | tt_025C_1v80_nbti30 | D hold_rising fall_constraint | (0.5, 0.5) | -0.1804 | pass | fails (push-out +15.3%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_nbti30 | RESET_B recovery_rising rise_constraint | (0.3775, 1) | -0.2914 | pass | fails (push-out +13.1%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_nbti30 | RESET_B removal_rising rise_constraint | (0.255, 0.5) | 0.7019 | pass | fails (Q peaks at 1.800 V) | Q peak 0.001 V |
| hdll | tt_025C_1v80_nbti30 | CLK min_pulse_width rise_constraint | (0.5) | 0.3015 | pass | fails (D=0: push-out +12.1%, -0.000 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_nbti30 | CLK min_pulse_width fall_constraint | (0.5) | 0.7076 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.7% |
| hdll | tt_025C_1v80_nbti30 | RESET_B min_pulse_width fall_constraint | (0.255) | 0.7338 | pass | fails (CLK=1 D=0: push-out +0.0%, 1.800 V at the strobe; CLK=1 D=1: push-out +0.0%, 1.800 V at the strobe) | +0.0% |
| hdll | tt_025C_1v80_pbti10 | D setup_rising rise_constraint | (0.625, 0.3775) | 0.0824 | pass | fails (push-out +18.6%, 1.800 V at the strobe) | +9.8% |
| hdll | tt_025C_1v80_pbti10 | D setup_rising fall_constraint | (0.625, 0.3775) | 0.1266 | pass | fails (push-out +29.6%, 0.000 V at the strobe) | +9.8% |
| hdll | tt_025C_1v80_pbti10 | D hold_rising rise_constraint | (0.5, 0.5) | -0.0795 | pass | fails (no Q edge, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_pbti10 | D hold_rising fall_constraint | (0.5, 0.5) | -0.0789 | pass | fails (push-out +12.7%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_pbti10 | RESET_B recovery_rising rise_constraint | (0.3775, 1) | -0.1252 | pass | fails (push-out +11.2%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_pbti10 | RESET_B removal_rising rise_constraint | (0.255, 0.5) | 0.4931 | pass | fails (Q peaks at 1.800 V) | Q peak 0.263 V |
| hdll | tt_025C_1v80_pbti10 | CLK min_pulse_width rise_constraint | (0.5) | 0.3293 | pass | fails (D=0: push-out +23.5%, 0.000 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.9% |
| hdll | tt_025C_1v80_pbti10 | CLK min_pulse_width fall_constraint | (0.5) | 0.5003 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +8.6% |
| hdll | tt_025C_1v80_pbti10 | RESET_B min_pulse_width fall_constraint | (0.255) | 0.4433 | pass | fails (CLK=1 D=0: push-out -0.0%, 1.800 V at the strobe; CLK=1 D=1: push-out -0.0%, 1.800 V at the strobe) | +0.0% |

## Grid-cell centres

| library | corner | table | point (ns) | Liberty's value (ns) | tol (ps) | at V+tol | at V-tol | verdict |
|---|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | D setup_rising rise_constraint | (0.346875, 0.43875) | 0.1083 | 5.41 | pass | fails (push-out +15.2%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80 | D setup_rising fall_constraint | (0.346875, 0.43875) | 0.2224 | 11.12 | pass | fails (push-out +26.6%, -0.000 V at the strobe) | pass |
| hd | tt_025C_1v80 | D hold_rising rise_constraint | (0.43875, 0.346875) | -0.0600 | 3.00 | pass | fails (push-out +30.3%, 0.000 V at the strobe) | pass |
| hd | tt_025C_1v80 | D hold_rising fall_constraint | (0.43875, 0.346875) | -0.0776 | 3.88 | pass | fails (push-out +11.8%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80 | RESET_B recovery_rising rise_constraint | (0.408125, 0.8125) | -0.1206 | 6.03 | pass | fails (push-out +10.5%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80 | RESET_B removal_rising rise_constraint | (0.43875, 0.3775) | 0.4998 | 24.99 | pass | fails (Q peaks at 1.800 V) | pass |
| hd | tt_025C_1v80 | CLK min_pulse_width rise_constraint | (0.19375) | 0.2118 | 10.59 | pass | fails (D=1: no Q edge, 0.000 V at the strobe) | pass |
| hd | tt_025C_1v80 | CLK min_pulse_width fall_constraint | (0.19375) | 0.3186 | 15.93 | pass | fails (D=0: no Q edge, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80 | RESET_B min_pulse_width fall_constraint | (0.3775) | 0.5308 | 26.54 | pass | fails (CLK=1 D=0: push-out +4.0%, 1.800 V at the strobe; CLK=1 D=1: push-out +4.0%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti25 | D setup_rising rise_constraint | (0.346875, 0.43875) | 0.1273 | 6.37 | pass | fails (push-out +13.3%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti25 | D setup_rising fall_constraint | (0.346875, 0.43875) | 0.3351 | 16.76 | pass | fails (push-out +48.9%, 0.000 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti25 | D hold_rising rise_constraint | (0.43875, 0.346875) | -0.0636 | 3.18 | pass | fails (push-out +30.6%, 0.000 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti25 | D hold_rising fall_constraint | (0.43875, 0.346875) | -0.1359 | 6.80 | pass | fails (push-out +12.0%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti25 | RESET_B recovery_rising rise_constraint | (0.408125, 0.8125) | -0.2226 | 11.13 | pass | fails (push-out +10.9%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti25 | RESET_B removal_rising rise_constraint | (0.43875, 0.3775) | 0.6447 | 32.23 | pass | fails (Q peaks at 1.800 V) | pass |
| hd | tt_025C_1v80_nbti25 | CLK min_pulse_width rise_constraint | (0.19375) | 0.2373 | 11.87 | pass | fails (D=1: push-out +25.9%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti25 | CLK min_pulse_width fall_constraint | (0.19375) | 0.4357 | 21.79 | pass | fails (D=0: no Q edge, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti25 | RESET_B min_pulse_width fall_constraint | (0.3775) | 0.7563 | 37.82 | pass | fails (CLK=1 D=0: push-out -0.0%, 1.800 V at the strobe; CLK=1 D=1: push-out -0.0%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti30 | D setup_rising rise_constraint | (0.346875, 0.43875) | 0.1356 | 6.78 | pass | fails (push-out +12.8%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti30 | D setup_rising fall_constraint | (0.346875, 0.43875) | 0.3673 | 18.36 | pass | fails (push-out +51.4%, 0.000 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti30 | D hold_rising rise_constraint | (0.43875, 0.346875) | -0.0639 | 3.20 | pass | fails (push-out +32.4%, 0.000 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti30 | D hold_rising fall_constraint | (0.43875, 0.346875) | -0.1499 | 7.49 | pass | fails (push-out +12.1%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti30 | RESET_B recovery_rising rise_constraint | (0.408125, 0.8125) | -0.2556 | 12.78 | pass | fails (push-out +11.1%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti30 | RESET_B removal_rising rise_constraint | (0.43875, 0.3775) | 0.6898 | 34.49 | pass | fails (Q peaks at 1.800 V) | pass |
| hd | tt_025C_1v80_nbti30 | CLK min_pulse_width rise_constraint | (0.19375) | 0.2486 | 12.43 | pass | fails (D=1: push-out +22.5%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti30 | CLK min_pulse_width fall_constraint | (0.19375) | 0.4742 | 23.71 | pass | fails (D=0: no Q edge, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti30 | RESET_B min_pulse_width fall_constraint | (0.3775) | 0.8223 | 41.12 | pass | fails (CLK=1 D=0: push-out +0.0%, 1.800 V at the strobe; CLK=1 D=1: push-out +0.0%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_pbti10 | D setup_rising rise_constraint | (0.346875, 0.43875) | 0.1228 | 6.14 | pass | fails (push-out +16.0%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_pbti10 | D setup_rising fall_constraint | (0.346875, 0.43875) | 0.2065 | 10.32 | pass | fails (push-out +21.6%, 0.000 V at the strobe) | pass |
| hd | tt_025C_1v80_pbti10 | D hold_rising rise_constraint | (0.43875, 0.346875) | -0.0611 | 3.05 | pass | fails (push-out +23.3%, -0.000 V at the strobe) | pass |
| hd | tt_025C_1v80_pbti10 | D hold_rising fall_constraint | (0.43875, 0.346875) | -0.0487 | 2.44 | pass | fails (push-out +10.9%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_pbti10 | RESET_B recovery_rising rise_constraint | (0.408125, 0.8125) | -0.1231 | 6.15 | pass | fails (push-out +10.5%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_pbti10 | RESET_B removal_rising rise_constraint | (0.43875, 0.3775) | 0.5315 | 26.58 | pass | fails (Q peaks at 1.800 V) | pass |
| hd | tt_025C_1v80_pbti10 | CLK min_pulse_width rise_constraint | (0.19375) | 0.2377 | 11.89 | pass | fails (D=1: no Q edge, 0.000 V at the strobe) | pass |
| hd | tt_025C_1v80_pbti10 | CLK min_pulse_width fall_constraint | (0.19375) | 0.3247 | 16.24 | pass | fails (D=0: no Q edge, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_pbti10 | RESET_B min_pulse_width fall_constraint | (0.3775) | 0.5308 | 26.54 | pass | fails (CLK=1 D=0: push-out +5.8%, 1.800 V at the strobe; CLK=1 D=1: push-out +5.8%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80 | D setup_rising rise_constraint | (0.5625, 0.31625) | 0.0777 | 3.89 | pass | fails (push-out +13.9%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80 | D setup_rising fall_constraint | (0.5625, 0.31625) | 0.1341 | 6.71 | pass | fails (push-out +17.2%, -0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80 | D hold_rising rise_constraint | (0.43875, 0.43875) | -0.0694 | 3.47 | pass | fails (push-out +36.5%, -0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80 | D hold_rising fall_constraint | (0.43875, 0.43875) | -0.0933 | 4.67 | pass | fails (push-out +11.9%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80 | RESET_B recovery_rising rise_constraint | (0.346875, 0.875) | -0.1480 | 7.40 | pass | fails (push-out +10.7%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80 | RESET_B removal_rising rise_constraint | (0.19375, 0.3775) | 0.4304 | 21.52 | pass | fails (Q peaks at 1.800 V) | pass |
| hdll | tt_025C_1v80 | CLK min_pulse_width rise_constraint | (0.3775) | 0.2479 | 12.39 | pass | fails (D=0: push-out +11.0%, 0.000 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80 | CLK min_pulse_width fall_constraint | (0.3775) | 0.4221 | 21.10 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80 | RESET_B min_pulse_width fall_constraint | (0.19375) | 0.4100 | 20.50 | pass | fails (CLK=1 D=0: push-out +0.0%, 1.800 V at the strobe; CLK=1 D=1: push-out +0.0%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti25 | D setup_rising rise_constraint | (0.5625, 0.31625) | 0.1026 | 5.13 | pass | fails (push-out +11.9%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti25 | D setup_rising fall_constraint | (0.5625, 0.31625) | 0.2376 | 11.88 | pass | fails (push-out +27.3%, 0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti25 | D hold_rising rise_constraint | (0.43875, 0.43875) | -0.0721 | 3.60 | pass | fails (push-out +39.7%, 0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti25 | D hold_rising fall_constraint | (0.43875, 0.43875) | -0.1480 | 7.40 | pass | fails (push-out +12.3%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti25 | RESET_B recovery_rising rise_constraint | (0.346875, 0.875) | -0.2664 | 13.32 | pass | fails (push-out +11.4%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti25 | RESET_B removal_rising rise_constraint | (0.19375, 0.3775) | 0.5948 | 29.74 | pass | fails (Q peaks at 1.800 V) | pass |
| hdll | tt_025C_1v80_nbti25 | CLK min_pulse_width rise_constraint | (0.3775) | 0.2713 | 13.56 | pass | fails (D=1: push-out +21.3%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti25 | CLK min_pulse_width fall_constraint | (0.3775) | 0.5792 | 28.96 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: push-out +10.9%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti25 | RESET_B min_pulse_width fall_constraint | (0.19375) | 0.6248 | 31.24 | pass | fails (CLK=1 D=0: push-out +0.0%, 1.800 V at the strobe; CLK=1 D=1: push-out +0.0%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti30 | D setup_rising rise_constraint | (0.5625, 0.31625) | 0.1148 | 5.74 | pass | fails (push-out +11.6%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti30 | D setup_rising fall_constraint | (0.5625, 0.31625) | 0.2707 | 13.53 | pass | fails (push-out +31.4%, 0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti30 | D hold_rising rise_constraint | (0.43875, 0.43875) | -0.0723 | 3.61 | pass | fails (push-out +41.9%, 0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti30 | D hold_rising fall_constraint | (0.43875, 0.43875) | -0.1620 | 8.10 | pass | fails (push-out +12.4%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti30 | RESET_B recovery_rising rise_constraint | (0.346875, 0.875) | -0.3049 | 15.25 | pass | fails (push-out +11.6%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti30 | RESET_B removal_rising rise_constraint | (0.19375, 0.3775) | 0.6486 | 32.43 | pass | fails (Q peaks at 1.800 V) | pass |
| hdll | tt_025C_1v80_nbti30 | CLK min_pulse_width rise_constraint | (0.3775) | 0.2824 | 14.12 | pass | fails (D=1: push-out +18.0%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti30 | CLK min_pulse_width fall_constraint | (0.3775) | 0.6292 | 31.46 | pass | fails (D=0: no Q edge, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti30 | RESET_B min_pulse_width fall_constraint | (0.19375) | 0.6955 | 34.78 | pass | fails (CLK=1 D=0: push-out +0.0%, 1.800 V at the strobe; CLK=1 D=1: push-out +0.0%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_pbti10 | D setup_rising rise_constraint | (0.5625, 0.31625) | 0.0752 | 3.76 | pass | fails (push-out +13.7%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_pbti10 | D setup_rising fall_constraint | (0.5625, 0.31625) | 0.1142 | 5.71 | pass | fails (push-out +15.0%, 0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80_pbti10 | D hold_rising rise_constraint | (0.43875, 0.43875) | -0.0756 | 3.78 | pass | fails (push-out +30.1%, 0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80_pbti10 | D hold_rising fall_constraint | (0.43875, 0.43875) | -0.0701 | 3.50 | pass | fails (push-out +11.2%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_pbti10 | RESET_B recovery_rising rise_constraint | (0.346875, 0.875) | -0.1470 | 7.35 | pass | fails (push-out +10.7%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_pbti10 | RESET_B removal_rising rise_constraint | (0.19375, 0.3775) | 0.4452 | 22.26 | pass | fails (Q peaks at 1.800 V) | pass |
| hdll | tt_025C_1v80_pbti10 | CLK min_pulse_width rise_constraint | (0.3775) | 0.2856 | 14.28 | pass | fails (D=0: push-out +12.8%, 0.000 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80_pbti10 | CLK min_pulse_width fall_constraint | (0.3775) | 0.4278 | 21.39 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80_pbti10 | RESET_B min_pulse_width fall_constraint | (0.19375) | 0.4126 | 20.63 | pass | fails (CLK=1 D=0: push-out +0.0%, 1.800 V at the strobe; CLK=1 D=1: push-out +0.0%, 1.800 V at the strobe) | pass |

## Centre report

We read the refinement's centre report of each library. Every constraint table of dfrtp_1 written at a corner needs its row there, with a worst centre within 5% or 2 ps, that status, and the written table's grid. A corner whose library leaves the cell out needs a row that missed there, and is not simulated.

- hd: reports/constraint_centres_hd.md, 36 rows judged against the written tables.
- hdll: reports/constraint_centres_hdll.md, 36 rows judged against the written tables.

Result: pass.

## Not checked

We simulate only the middle grid point and one grid-cell centre of each table. The other grid points and centres are measured by the characteriser's refinement and reported in reports/constraint_centres_LIB.md, which this check reads but does not simulate again.
