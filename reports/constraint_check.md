# Constraint check

Written by `python -m frayguard check-constraints --lib hd --lib hdll --report reports/constraint_check.md` in 67 s.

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
| hd | tt_025C_1v80 | D setup_rising rise_constraint | (0.3775, 0.5) | 0.1141 | pass | fails (push-out +20.4%, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80 | D setup_rising fall_constraint | (0.3775, 0.5) | 0.2253 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80 | D hold_rising rise_constraint | (0.5, 0.3775) | -0.0617 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.8% |
| hd | tt_025C_1v80 | D hold_rising fall_constraint | (0.5, 0.3775) | -0.0916 | pass | fails (push-out +14.2%, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80 | RESET_B recovery_rising rise_constraint | (0.43875, 0.875) | -0.1049 | pass | fails (push-out +10.8%, 1.800 V at the strobe) | +10.0% |
| hd | tt_025C_1v80 | RESET_B removal_rising rise_constraint | (0.3775, 0.5) | 0.5243 | pass | fails (Q peaks at 1.800 V) | Q peak 0.003 V |
| hd | tt_025C_1v80 | CLK min_pulse_width rise_constraint | (0.255) | 0.2364 | pass | fails (D=0: push-out +15.6%, 0.000 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.8% |
| hd | tt_025C_1v80 | CLK min_pulse_width fall_constraint | (0.255) | 0.3622 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.8% |
| hd | tt_025C_1v80 | RESET_B min_pulse_width fall_constraint | (0.5) | 0.6252 | pass | fails (CLK=1 D=0: push-out +8.0%, 1.800 V at the strobe; CLK=1 D=1: push-out +8.0%, 1.800 V at the strobe) | +1.8% |
| hd | tt_025C_1v80_nbti25 | D setup_rising rise_constraint | (0.3775, 0.5) | 0.1341 | pass | fails (push-out +17.4%, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_nbti25 | D setup_rising fall_constraint | (0.3775, 0.5) | 0.3432 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_nbti25 | D hold_rising rise_constraint | (0.5, 0.3775) | -0.0665 | pass | fails (no Q edge, 1.800 V at the strobe) | +10.0% |
| hd | tt_025C_1v80_nbti25 | D hold_rising fall_constraint | (0.5, 0.3775) | -0.1553 | pass | fails (push-out +14.5%, 1.800 V at the strobe) | +10.0% |
| hd | tt_025C_1v80_nbti25 | RESET_B recovery_rising rise_constraint | (0.43875, 0.875) | -0.2048 | pass | fails (push-out +11.6%, 1.800 V at the strobe) | +10.0% |
| hd | tt_025C_1v80_nbti25 | RESET_B removal_rising rise_constraint | (0.3775, 0.5) | 0.6770 | pass | fails (Q peaks at 1.800 V) | Q peak 0.001 V |
| hd | tt_025C_1v80_nbti25 | CLK min_pulse_width rise_constraint | (0.255) | 0.2527 | pass | fails (D=1: no Q edge, 0.000 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_nbti25 | CLK min_pulse_width fall_constraint | (0.255) | 0.4796 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.8% |
| hd | tt_025C_1v80_nbti25 | RESET_B min_pulse_width fall_constraint | (0.5) | 0.8856 | pass | fails (CLK=1 D=0: push-out +2.3%, 1.800 V at the strobe; CLK=1 D=1: push-out +2.3%, 1.800 V at the strobe) | -0.0% |
| hd | tt_025C_1v80_nbti30 | D setup_rising rise_constraint | (0.3775, 0.5) | 0.1425 | pass | fails (push-out +16.3%, 1.800 V at the strobe) | +10.0% |
| hd | tt_025C_1v80_nbti30 | D setup_rising fall_constraint | (0.3775, 0.5) | 0.3756 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_nbti30 | D hold_rising rise_constraint | (0.5, 0.3775) | -0.0669 | pass | fails (no Q edge, 1.800 V at the strobe) | +10.0% |
| hd | tt_025C_1v80_nbti30 | D hold_rising fall_constraint | (0.5, 0.3775) | -0.1705 | pass | fails (push-out +14.7%, 1.800 V at the strobe) | +10.0% |
| hd | tt_025C_1v80_nbti30 | RESET_B recovery_rising rise_constraint | (0.43875, 0.875) | -0.2367 | pass | fails (push-out +11.9%, 1.800 V at the strobe) | +10.0% |
| hd | tt_025C_1v80_nbti30 | RESET_B removal_rising rise_constraint | (0.3775, 0.5) | 0.7231 | pass | fails (Q peaks at 1.800 V) | Q peak 0.001 V |
| hd | tt_025C_1v80_nbti30 | CLK min_pulse_width rise_constraint | (0.255) | 0.2602 | pass | fails (D=1: no Q edge, 0.000 V at the strobe) | +10.0% |
| hd | tt_025C_1v80_nbti30 | CLK min_pulse_width fall_constraint | (0.255) | 0.5176 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.6% |
| hd | tt_025C_1v80_nbti30 | RESET_B min_pulse_width fall_constraint | (0.5) | 0.9590 | pass | fails (CLK=1 D=0: push-out +0.5%, 1.800 V at the strobe; CLK=1 D=1: push-out +0.5%, 1.800 V at the strobe) | +0.0% |
| hd | tt_025C_1v80_pbti10 | D setup_rising rise_constraint | (0.3775, 0.5) | 0.1311 | pass | fails (push-out +22.1%, 1.800 V at the strobe) | +9.8% |
| hd | tt_025C_1v80_pbti10 | D setup_rising fall_constraint | (0.3775, 0.5) | 0.2052 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_pbti10 | D hold_rising rise_constraint | (0.5, 0.3775) | -0.0616 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.7% |
| hd | tt_025C_1v80_pbti10 | D hold_rising fall_constraint | (0.5, 0.3775) | -0.0588 | pass | fails (push-out +12.1%, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_pbti10 | RESET_B recovery_rising rise_constraint | (0.43875, 0.875) | -0.1068 | pass | fails (push-out +10.8%, 1.800 V at the strobe) | +10.0% |
| hd | tt_025C_1v80_pbti10 | RESET_B removal_rising rise_constraint | (0.3775, 0.5) | 0.5510 | pass | fails (Q peaks at 1.800 V) | Q peak 0.008 V |
| hd | tt_025C_1v80_pbti10 | CLK min_pulse_width rise_constraint | (0.255) | 0.2699 | pass | fails (D=0: push-out +22.4%, 0.000 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +10.0% |
| hd | tt_025C_1v80_pbti10 | CLK min_pulse_width fall_constraint | (0.255) | 0.3669 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.8% |
| hd | tt_025C_1v80_pbti10 | RESET_B min_pulse_width fall_constraint | (0.5) | 0.6244 | pass | fails (CLK=0 D=0: push-out +11.4%, 0.000 V at the strobe; CLK=0 D=1: push-out +11.4%, 0.000 V at the strobe; CLK=1 D=0: push-out +11.1%, 1.800 V at the strobe; CLK=1 D=1: push-out +11.1%, 1.800 V at the strobe) | +2.8% |
| hdll | tt_025C_1v80 | D setup_rising rise_constraint | (0.625, 0.3775) | 0.0851 | pass | fails (push-out +18.4%, 1.800 V at the strobe) | +9.8% |
| hdll | tt_025C_1v80 | D setup_rising fall_constraint | (0.625, 0.3775) | 0.1328 | pass | fails (push-out +41.0%, 0.000 V at the strobe) | +9.8% |
| hdll | tt_025C_1v80 | D hold_rising rise_constraint | (0.5, 0.5) | -0.0735 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.2% |
| hdll | tt_025C_1v80 | D hold_rising fall_constraint | (0.5, 0.5) | -0.1159 | pass | fails (push-out +15.1%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80 | RESET_B recovery_rising rise_constraint | (0.3775, 1) | -0.1219 | pass | fails (push-out +11.0%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80 | RESET_B removal_rising rise_constraint | (0.3775, 0.5) | 0.4939 | pass | fails (Q peaks at 1.800 V) | Q peak 0.003 V |
| hdll | tt_025C_1v80 | CLK min_pulse_width rise_constraint | (0.5) | 0.2797 | pass | fails (D=0: push-out +18.2%, 0.000 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80 | CLK min_pulse_width fall_constraint | (0.5) | 0.4952 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +8.4% |
| hdll | tt_025C_1v80 | RESET_B min_pulse_width fall_constraint | (0.255) | 0.4534 | pass | fails (CLK=1 D=0: push-out -0.0%, 1.800 V at the strobe; CLK=1 D=1: push-out -0.0%, 1.800 V at the strobe) | +0.0% |
| hdll | tt_025C_1v80_nbti25 | D setup_rising rise_constraint | (0.625, 0.3775) | 0.1111 | pass | fails (push-out +14.4%, 1.800 V at the strobe) | +9.9% |
| hdll | tt_025C_1v80_nbti25 | D setup_rising fall_constraint | (0.625, 0.3775) | 0.2352 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.9% |
| hdll | tt_025C_1v80_nbti25 | D hold_rising rise_constraint | (0.5, 0.5) | -0.0771 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.8% |
| hdll | tt_025C_1v80_nbti25 | D hold_rising fall_constraint | (0.5, 0.5) | -0.1778 | pass | fails (push-out +15.5%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_nbti25 | RESET_B recovery_rising rise_constraint | (0.3775, 1) | -0.2396 | pass | fails (push-out +12.2%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_nbti25 | RESET_B removal_rising rise_constraint | (0.3775, 0.5) | 0.6598 | pass | fails (Q peaks at 1.800 V) | Q peak 0.397 V |
| hdll | tt_025C_1v80_nbti25 | CLK min_pulse_width rise_constraint | (0.5) | 0.2943 | pass | fails (D=0: push-out +15.3%, 0.000 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.9% |
| hdll | tt_025C_1v80_nbti25 | CLK min_pulse_width fall_constraint | (0.5) | 0.6610 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.6% |
| hdll | tt_025C_1v80_nbti25 | RESET_B min_pulse_width fall_constraint | (0.255) | 0.6809 | pass | fails (CLK=1 D=0: push-out +0.0%, 1.800 V at the strobe; CLK=1 D=1: push-out +0.0%, 1.800 V at the strobe) | +0.0% |
| hdll | tt_025C_1v80_nbti30 | D setup_rising rise_constraint | (0.625, 0.3775) | 0.1241 | pass | fails (push-out +13.6%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_nbti30 | D setup_rising fall_constraint | (0.625, 0.3775) | 0.2679 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.9% |
| hdll | tt_025C_1v80_nbti30 | D hold_rising rise_constraint | (0.5, 0.5) | -0.0774 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.3% |
| hdll | tt_025C_1v80_nbti30 | D hold_rising fall_constraint | (0.5, 0.5) | -0.1937 | pass | fails (push-out +15.8%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_nbti30 | RESET_B recovery_rising rise_constraint | (0.3775, 1) | -0.2784 | pass | fails (push-out +12.6%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_nbti30 | RESET_B removal_rising rise_constraint | (0.3775, 0.5) | 0.7133 | pass | fails (Q peaks at 1.800 V) | Q peak 0.718 V |
| hdll | tt_025C_1v80_nbti30 | CLK min_pulse_width rise_constraint | (0.5) | 0.3006 | pass | fails (D=0: push-out +13.2%, 0.000 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_nbti30 | CLK min_pulse_width fall_constraint | (0.5) | 0.7088 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.2% |
| hdll | tt_025C_1v80_nbti30 | RESET_B min_pulse_width fall_constraint | (0.255) | 0.7547 | pass | fails (CLK=1 D=0: push-out +0.0%, 1.800 V at the strobe; CLK=1 D=1: push-out +0.0%, 1.800 V at the strobe) | +0.0% |
| hdll | tt_025C_1v80_pbti10 | D setup_rising rise_constraint | (0.625, 0.3775) | 0.0831 | pass | fails (push-out +18.2%, 1.800 V at the strobe) | +9.8% |
| hdll | tt_025C_1v80_pbti10 | D setup_rising fall_constraint | (0.625, 0.3775) | 0.1079 | pass | fails (push-out +23.2%, -0.000 V at the strobe) | +9.8% |
| hdll | tt_025C_1v80_pbti10 | D hold_rising rise_constraint | (0.5, 0.5) | -0.0806 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.9% |
| hdll | tt_025C_1v80_pbti10 | D hold_rising fall_constraint | (0.5, 0.5) | -0.0893 | pass | fails (push-out +13.1%, 1.800 V at the strobe) | +9.9% |
| hdll | tt_025C_1v80_pbti10 | RESET_B recovery_rising rise_constraint | (0.3775, 1) | -0.1178 | pass | fails (push-out +11.0%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_pbti10 | RESET_B removal_rising rise_constraint | (0.3775, 0.5) | 0.5159 | pass | fails (Q peaks at 1.800 V) | Q peak 0.070 V |
| hdll | tt_025C_1v80_pbti10 | CLK min_pulse_width rise_constraint | (0.5) | 0.3292 | pass | fails (D=0: push-out +24.4%, -0.000 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.9% |
| hdll | tt_025C_1v80_pbti10 | CLK min_pulse_width fall_constraint | (0.5) | 0.5005 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +8.9% |
| hdll | tt_025C_1v80_pbti10 | RESET_B min_pulse_width fall_constraint | (0.255) | 0.4555 | pass | fails (CLK=1 D=0: push-out -0.0%, 1.800 V at the strobe; CLK=1 D=1: push-out -0.0%, 1.800 V at the strobe) | +0.0% |

## Grid-cell centres

| library | corner | table | point (ns) | Liberty's value (ns) | tol (ps) | at V+tol | at V-tol | verdict |
|---|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | D setup_rising rise_constraint | (0.346875, 0.43875) | 0.1087 | 5.43 | pass | fails (push-out +15.0%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80 | D setup_rising fall_constraint | (0.346875, 0.43875) | 0.2051 | 10.26 | pass | fails (push-out +22.4%, -0.000 V at the strobe) | pass |
| hd | tt_025C_1v80 | D hold_rising rise_constraint | (0.43875, 0.346875) | -0.0607 | 3.04 | pass | fails (push-out +51.0%, -0.000 V at the strobe) | pass |
| hd | tt_025C_1v80 | D hold_rising fall_constraint | (0.43875, 0.346875) | -0.0874 | 4.37 | pass | fails (push-out +11.9%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80 | RESET_B recovery_rising rise_constraint | (0.408125, 0.8125) | -0.1152 | 5.76 | pass | fails (push-out +10.4%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80 | RESET_B removal_rising rise_constraint | (0.31625, 0.3775) | 0.4702 | 23.51 | pass | fails (Q peaks at 1.800 V) | pass |
| hd | tt_025C_1v80 | CLK min_pulse_width rise_constraint | (0.19375) | 0.2114 | 10.57 | pass | fails (D=1: no Q edge, 0.000 V at the strobe) | pass |
| hd | tt_025C_1v80 | CLK min_pulse_width fall_constraint | (0.19375) | 0.3195 | 15.97 | pass | fails (D=0: no Q edge, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80 | RESET_B min_pulse_width fall_constraint | (0.3775) | 0.5432 | 27.16 | pass | fails (CLK=1 D=0: push-out +3.0%, 1.800 V at the strobe; CLK=1 D=1: push-out +3.0%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti25 | D setup_rising rise_constraint | (0.346875, 0.43875) | 0.1288 | 6.44 | pass | fails (push-out +13.1%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti25 | D setup_rising fall_constraint | (0.346875, 0.43875) | 0.3146 | 15.73 | pass | fails (push-out +38.0%, 0.000 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti25 | D hold_rising rise_constraint | (0.43875, 0.346875) | -0.0649 | 3.25 | pass | fails (push-out +32.6%, 0.000 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti25 | D hold_rising fall_constraint | (0.43875, 0.346875) | -0.1468 | 7.34 | pass | fails (push-out +12.2%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti25 | RESET_B recovery_rising rise_constraint | (0.408125, 0.8125) | -0.2132 | 10.66 | pass | fails (push-out +10.8%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti25 | RESET_B removal_rising rise_constraint | (0.31625, 0.3775) | 0.6116 | 30.58 | pass | fails (Q peaks at 1.800 V) | pass |
| hd | tt_025C_1v80_nbti25 | CLK min_pulse_width rise_constraint | (0.19375) | 0.2362 | 11.81 | pass | fails (D=1: push-out +25.8%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti25 | CLK min_pulse_width fall_constraint | (0.19375) | 0.4372 | 21.86 | pass | fails (D=0: no Q edge, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti25 | RESET_B min_pulse_width fall_constraint | (0.3775) | 0.7748 | 38.74 | pass | fails (CLK=1 D=0: push-out +0.0%, 1.800 V at the strobe; CLK=1 D=1: push-out +0.0%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti30 | D setup_rising rise_constraint | (0.346875, 0.43875) | 0.1377 | 6.88 | pass | fails (push-out +12.5%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti30 | D setup_rising fall_constraint | (0.346875, 0.43875) | 0.3457 | 17.28 | pass | fails (push-out +40.4%, 0.000 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti30 | D hold_rising rise_constraint | (0.43875, 0.346875) | -0.0653 | 3.27 | pass | fails (push-out +32.2%, 0.000 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti30 | D hold_rising fall_constraint | (0.43875, 0.346875) | -0.1613 | 8.07 | pass | fails (push-out +12.3%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti30 | RESET_B recovery_rising rise_constraint | (0.408125, 0.8125) | -0.2447 | 12.24 | pass | fails (push-out +11.0%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti30 | RESET_B removal_rising rise_constraint | (0.31625, 0.3775) | 0.6554 | 32.77 | pass | fails (Q peaks at 1.800 V) | pass |
| hd | tt_025C_1v80_nbti30 | CLK min_pulse_width rise_constraint | (0.19375) | 0.2470 | 12.35 | pass | fails (D=1: push-out +22.4%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti30 | CLK min_pulse_width fall_constraint | (0.19375) | 0.4762 | 23.81 | pass | fails (D=0: no Q edge, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_nbti30 | RESET_B min_pulse_width fall_constraint | (0.3775) | 0.8430 | 42.15 | pass | fails (CLK=1 D=0: push-out +0.0%, 1.800 V at the strobe; CLK=1 D=1: push-out +0.0%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_pbti10 | D setup_rising rise_constraint | (0.346875, 0.43875) | 0.1232 | 6.16 | pass | fails (push-out +15.7%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_pbti10 | D setup_rising fall_constraint | (0.346875, 0.43875) | 0.1874 | 9.37 | pass | fails (push-out +18.8%, 0.000 V at the strobe) | pass |
| hd | tt_025C_1v80_pbti10 | D hold_rising rise_constraint | (0.43875, 0.346875) | -0.0621 | 3.10 | pass | fails (push-out +29.6%, 0.000 V at the strobe) | pass |
| hd | tt_025C_1v80_pbti10 | D hold_rising fall_constraint | (0.43875, 0.346875) | -0.0583 | 2.91 | pass | fails (push-out +11.1%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_pbti10 | RESET_B recovery_rising rise_constraint | (0.408125, 0.8125) | -0.1174 | 5.87 | pass | fails (push-out +10.4%, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_pbti10 | RESET_B removal_rising rise_constraint | (0.31625, 0.3775) | 0.4936 | 24.68 | pass | fails (Q peaks at 1.800 V) | pass |
| hd | tt_025C_1v80_pbti10 | CLK min_pulse_width rise_constraint | (0.19375) | 0.2372 | 11.86 | pass | fails (D=1: no Q edge, 0.000 V at the strobe) | pass |
| hd | tt_025C_1v80_pbti10 | CLK min_pulse_width fall_constraint | (0.19375) | 0.3258 | 16.29 | pass | fails (D=0: no Q edge, 1.800 V at the strobe) | pass |
| hd | tt_025C_1v80_pbti10 | RESET_B min_pulse_width fall_constraint | (0.3775) | 0.5432 | 27.16 | pass | fails (CLK=1 D=0: push-out +4.3%, 1.800 V at the strobe; CLK=1 D=1: push-out +4.3%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80 | D setup_rising rise_constraint | (0.5625, 0.31625) | 0.0783 | 3.92 | pass | fails (push-out +13.6%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80 | D setup_rising fall_constraint | (0.5625, 0.31625) | 0.1173 | 5.86 | pass | fails (push-out +15.4%, -0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80 | D hold_rising rise_constraint | (0.43875, 0.43875) | -0.0702 | 3.51 | pass | fails (push-out +88.5%, 0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80 | D hold_rising fall_constraint | (0.43875, 0.43875) | -0.1035 | 5.17 | pass | fails (push-out +12.0%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80 | RESET_B recovery_rising rise_constraint | (0.346875, 0.875) | -0.1415 | 7.08 | pass | fails (push-out +10.6%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80 | RESET_B removal_rising rise_constraint | (0.31625, 0.3775) | 0.4504 | 22.52 | pass | fails (Q peaks at 1.800 V) | pass |
| hdll | tt_025C_1v80 | CLK min_pulse_width rise_constraint | (0.3775) | 0.2476 | 12.38 | pass | fails (D=0: push-out +11.4%, -0.000 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80 | CLK min_pulse_width fall_constraint | (0.3775) | 0.4225 | 21.12 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80 | RESET_B min_pulse_width fall_constraint | (0.19375) | 0.4211 | 21.05 | pass | fails (CLK=1 D=0: push-out +0.0%, 1.800 V at the strobe; CLK=1 D=1: push-out +0.0%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti25 | D setup_rising rise_constraint | (0.5625, 0.31625) | 0.1054 | 5.27 | pass | fails (push-out +11.7%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti25 | D setup_rising fall_constraint | (0.5625, 0.31625) | 0.2156 | 10.78 | pass | fails (push-out +22.9%, 0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti25 | D hold_rising rise_constraint | (0.43875, 0.43875) | -0.0734 | 3.67 | pass | fails (push-out +41.9%, 0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti25 | D hold_rising fall_constraint | (0.43875, 0.43875) | -0.1600 | 8.00 | pass | fails (push-out +12.5%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti25 | RESET_B recovery_rising rise_constraint | (0.346875, 0.875) | -0.2558 | 12.79 | pass | fails (push-out +11.2%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti25 | RESET_B removal_rising rise_constraint | (0.31625, 0.3775) | 0.6099 | 30.50 | pass | fails (Q peaks at 1.800 V) | pass |
| hdll | tt_025C_1v80_nbti25 | CLK min_pulse_width rise_constraint | (0.3775) | 0.2700 | 13.50 | pass | fails (D=1: push-out +21.5%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti25 | CLK min_pulse_width fall_constraint | (0.3775) | 0.5804 | 29.02 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: push-out +10.4%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti25 | RESET_B min_pulse_width fall_constraint | (0.19375) | 0.6425 | 32.13 | pass | fails (CLK=1 D=0: push-out +0.0%, 1.800 V at the strobe; CLK=1 D=1: push-out +0.0%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti30 | D setup_rising rise_constraint | (0.5625, 0.31625) | 0.1189 | 5.95 | pass | fails (push-out +11.4%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti30 | D setup_rising fall_constraint | (0.5625, 0.31625) | 0.2475 | 12.38 | pass | fails (push-out +25.4%, 0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti30 | D hold_rising rise_constraint | (0.43875, 0.43875) | -0.0737 | 3.69 | pass | fails (push-out +41.1%, 0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti30 | D hold_rising fall_constraint | (0.43875, 0.43875) | -0.1748 | 8.74 | pass | fails (push-out +12.6%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti30 | RESET_B recovery_rising rise_constraint | (0.346875, 0.875) | -0.2931 | 14.66 | pass | fails (push-out +11.4%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti30 | RESET_B removal_rising rise_constraint | (0.31625, 0.3775) | 0.6619 | 33.10 | pass | fails (Q peaks at 1.800 V) | pass |
| hdll | tt_025C_1v80_nbti30 | CLK min_pulse_width rise_constraint | (0.3775) | 0.2805 | 14.03 | pass | fails (D=1: push-out +18.2%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti30 | CLK min_pulse_width fall_constraint | (0.3775) | 0.6309 | 31.54 | pass | fails (D=0: no Q edge, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_nbti30 | RESET_B min_pulse_width fall_constraint | (0.19375) | 0.7157 | 35.78 | pass | fails (CLK=1 D=0: push-out +0.0%, 1.800 V at the strobe; CLK=1 D=1: push-out +0.0%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_pbti10 | D setup_rising rise_constraint | (0.5625, 0.31625) | 0.0758 | 3.79 | pass | fails (push-out +13.4%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_pbti10 | D setup_rising fall_constraint | (0.5625, 0.31625) | 0.0956 | 4.78 | pass | fails (push-out +13.7%, 0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80_pbti10 | D hold_rising rise_constraint | (0.43875, 0.43875) | -0.0766 | 3.83 | pass | fails (push-out +41.7%, -0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80_pbti10 | D hold_rising fall_constraint | (0.43875, 0.43875) | -0.0800 | 4.00 | pass | fails (push-out +11.3%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_pbti10 | RESET_B recovery_rising rise_constraint | (0.346875, 0.875) | -0.1401 | 7.01 | pass | fails (push-out +10.6%, 1.800 V at the strobe) | pass |
| hdll | tt_025C_1v80_pbti10 | RESET_B removal_rising rise_constraint | (0.31625, 0.3775) | 0.4701 | 23.51 | pass | fails (Q peaks at 1.800 V) | pass |
| hdll | tt_025C_1v80_pbti10 | CLK min_pulse_width rise_constraint | (0.3775) | 0.2852 | 14.26 | pass | fails (D=0: push-out +13.4%, -0.000 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80_pbti10 | CLK min_pulse_width fall_constraint | (0.3775) | 0.4282 | 21.41 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | pass |
| hdll | tt_025C_1v80_pbti10 | RESET_B min_pulse_width fall_constraint | (0.19375) | 0.4238 | 21.19 | pass | fails (CLK=1 D=0: push-out +0.0%, 1.800 V at the strobe; CLK=1 D=1: push-out +0.0%, 1.800 V at the strobe) | pass |

## Centre report

We read the refinement's centre report of each library. Every constraint table of dfrtp_1 written at a corner needs its row there, with a worst centre within 5% or 2 ps, that status, and the written table's grid. A corner whose library leaves the cell out needs a row that missed there, and is not simulated.

- hd: reports/constraint_centres_hd.md, 36 rows judged against the written tables.
- hdll: reports/constraint_centres_hdll.md, 36 rows judged against the written tables.

Result: pass.

## Not checked

We simulate only the middle grid point and one grid-cell centre of each table. The other grid points and centres are measured by the characteriser's refinement and reported in reports/constraint_centres_LIB.md, which this check reads but does not simulate again.
