# Constraint check

Written by `python -m frayguard check-constraints --lib hd --lib hdll --report reports/constraint_check.md` in 131 s.

We check the written constraints of dfrtp_1 with ngspice runs of our own, which share no stimulus, bisection or classification code with the characteriser. Each table is read at its middle grid point (index 1 of each axis of the 3-point grids). The flop is run in every side state at the written value and 10% short of it (value - 0.1 x |value|), and every run is judged in numpy from its waveform.

- Inputs are straight ramps, and offsets are taken between their input threshold points. A pulse narrower than its ramp is a runt, whose two ramps are clipped where they meet.
- Q carries the first load index of the CLK to Q tables, and the stored bit at t=0 is set by an initial condition.
- A step passes when Q is past its threshold towards the new level at the strobe, 3 reference delays after the last edge, and its delay from the capturing edge is at most 10% longer than the reference run's.
- Removal passes while Q stays below its threshold up to the strobe.
- A table passes when every state passes at the written value and at least one fails 10% short of it.

The point gives the slews of the related and the constrained pin. The worst push-out is the largest delay increase over the reference at the written value.

| library | corner | table | point (ns) | written (ns) | at value | 10% short | worst push-out |
|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | D setup_rising rise_constraint | (0.5, 0.5) | 0.1068 | pass | fails (push-out +18.9%, 1.800 V at the strobe) | +9.5% |
| hd | tt_025C_1v80 | D setup_rising fall_constraint | (0.5, 0.5) | 0.2083 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.6% |
| hd | tt_025C_1v80 | D hold_rising rise_constraint | (0.5, 0.5) | -0.0742 | pass | fails (no Q edge, 1.800 V at the strobe) | +7.0% |
| hd | tt_025C_1v80 | D hold_rising fall_constraint | (0.5, 0.5) | -0.1354 | pass | fails (push-out +15.5%, 1.800 V at the strobe) | +9.6% |
| hd | tt_025C_1v80 | RESET_B recovery_rising rise_constraint | (0.5, 0.5) | -0.2214 | pass | fails (push-out +12.7%, 1.800 V at the strobe) | +10.0% |
| hd | tt_025C_1v80 | RESET_B removal_rising rise_constraint | (0.5, 0.5) | 0.5456 | pass | fails (Q peaks at 1.800 V) | Q peak 0.002 V |
| hd | tt_025C_1v80 | CLK min_pulse_width rise_constraint | (0.5) | 0.3099 | pass | fails (D=0: push-out +12.3%, 0.000 V at the strobe; D=1: push-out +55.7%, 1.800 V at the strobe) | +9.7% |
| hd | tt_025C_1v80 | CLK min_pulse_width fall_constraint | (0.5) | 0.5104 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +6.1% |
| hd | tt_025C_1v80 | RESET_B min_pulse_width fall_constraint | (0.5) | 0.6263 | pass | fails (CLK=1 D=0: push-out +7.8%, 1.800 V at the strobe; CLK=1 D=1: push-out +7.8%, 1.800 V at the strobe) | +1.7% |
| hd | tt_025C_1v80_nbti25 | D setup_rising rise_constraint | (0.5, 0.5) | 0.1244 | pass | fails (push-out +17.9%, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_nbti25 | D setup_rising fall_constraint | (0.5, 0.5) | 0.3284 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_nbti25 | D hold_rising rise_constraint | (0.5, 0.5) | -0.0801 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.7% |
| hd | tt_025C_1v80_nbti25 | D hold_rising fall_constraint | (0.5, 0.5) | -0.2173 | pass | fails (push-out +16.2%, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_nbti25 | RESET_B recovery_rising rise_constraint | (0.5, 0.5) | -0.3090 | pass | fails (push-out +14.3%, 1.800 V at the strobe) | +10.0% |
| hd | tt_025C_1v80_nbti25 | RESET_B removal_rising rise_constraint | (0.5, 0.5) | 0.6985 | pass | fails (Q peaks at 1.800 V) | Q peak 0.001 V |
| hd | tt_025C_1v80_nbti25 | CLK min_pulse_width rise_constraint | (0.5) | 0.3199 | pass | fails (D=0: push-out +11.4%, 0.000 V at the strobe; D=1: push-out +106.4%, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_nbti25 | CLK min_pulse_width fall_constraint | (0.5) | 0.6977 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +8.8% |
| hd | tt_025C_1v80_nbti25 | RESET_B min_pulse_width fall_constraint | (0.5) | 0.8861 | pass | fails (CLK=1 D=0: push-out +2.3%, 1.800 V at the strobe; CLK=1 D=1: push-out +2.3%, 1.800 V at the strobe) | -0.0% |
| hd | tt_025C_1v80_nbti30 | D setup_rising rise_constraint | (0.5, 0.5) | 0.1316 | pass | fails (push-out +16.7%, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_nbti30 | D setup_rising fall_constraint | (0.5, 0.5) | 0.3611 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_nbti30 | D hold_rising rise_constraint | (0.5, 0.5) | -0.0806 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.6% |
| hd | tt_025C_1v80_nbti30 | D hold_rising fall_constraint | (0.5, 0.5) | -0.2353 | pass | fails (push-out +16.3%, 1.800 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_nbti30 | RESET_B recovery_rising rise_constraint | (0.5, 0.5) | -0.3366 | pass | fails (push-out +14.7%, 1.800 V at the strobe) | +10.0% |
| hd | tt_025C_1v80_nbti30 | RESET_B removal_rising rise_constraint | (0.5, 0.5) | 0.7443 | pass | fails (Q peaks at 1.800 V) | Q peak 0.001 V |
| hd | tt_025C_1v80_nbti30 | CLK min_pulse_width rise_constraint | (0.5) | 0.3238 | pass | fails (D=0: push-out +10.7%, 0.000 V at the strobe; D=1: push-out +141.3%, 1.800 V at the strobe) | +10.0% |
| hd | tt_025C_1v80_nbti30 | CLK min_pulse_width fall_constraint | (0.5) | 0.7428 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.5% |
| hd | tt_025C_1v80_nbti30 | RESET_B min_pulse_width fall_constraint | (0.5) | 0.9596 | pass | fails (CLK=1 D=0: push-out +0.5%, 1.800 V at the strobe; CLK=1 D=1: push-out +0.5%, 1.800 V at the strobe) | +0.0% |
| hd | tt_025C_1v80_pbti10 | D setup_rising rise_constraint | (0.5, 0.5) | 0.1167 | pass | fails (push-out +20.1%, 1.800 V at the strobe) | +9.8% |
| hd | tt_025C_1v80_pbti10 | D setup_rising fall_constraint | (0.5, 0.5) | 0.1796 | pass | fails (no Q edge, 1.800 V at the strobe) | +10.0% |
| hd | tt_025C_1v80_pbti10 | D hold_rising rise_constraint | (0.5, 0.5) | -0.0831 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.7% |
| hd | tt_025C_1v80_pbti10 | D hold_rising fall_constraint | (0.5, 0.5) | -0.1030 | pass | fails (push-out +13.6%, 1.800 V at the strobe) | +10.0% |
| hd | tt_025C_1v80_pbti10 | RESET_B recovery_rising rise_constraint | (0.5, 0.5) | -0.2440 | pass | fails (push-out +13.1%, 1.800 V at the strobe) | +10.0% |
| hd | tt_025C_1v80_pbti10 | RESET_B removal_rising rise_constraint | (0.5, 0.5) | 0.5798 | pass | fails (Q peaks at 1.800 V) | Q peak 0.005 V |
| hd | tt_025C_1v80_pbti10 | CLK min_pulse_width rise_constraint | (0.5) | 0.3736 | pass | fails (D=0: push-out +15.6%, 0.000 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.9% |
| hd | tt_025C_1v80_pbti10 | CLK min_pulse_width fall_constraint | (0.5) | 0.5139 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +6.6% |
| hd | tt_025C_1v80_pbti10 | RESET_B min_pulse_width fall_constraint | (0.5) | 0.6247 | pass | fails (CLK=0 D=0: push-out +11.3%, 0.000 V at the strobe; CLK=0 D=1: push-out +11.3%, 0.000 V at the strobe; CLK=1 D=0: push-out +11.1%, 1.800 V at the strobe; CLK=1 D=1: push-out +11.1%, 1.800 V at the strobe) | +2.8% |
| hdll | tt_025C_1v80 | D setup_rising rise_constraint | (0.5, 0.5) | 0.1077 | pass | fails (push-out +19.3%, 1.800 V at the strobe) | +9.5% |
| hdll | tt_025C_1v80 | D setup_rising fall_constraint | (0.5, 0.5) | 0.1890 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.4% |
| hdll | tt_025C_1v80 | D hold_rising rise_constraint | (0.5, 0.5) | -0.0736 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.5% |
| hdll | tt_025C_1v80 | D hold_rising fall_constraint | (0.5, 0.5) | -0.1154 | pass | fails (push-out +14.8%, 1.800 V at the strobe) | +9.8% |
| hdll | tt_025C_1v80 | RESET_B recovery_rising rise_constraint | (0.5, 0.5) | -0.2505 | pass | fails (push-out +14.0%, 1.800 V at the strobe) | +9.9% |
| hdll | tt_025C_1v80 | RESET_B removal_rising rise_constraint | (0.5, 0.5) | 0.5131 | pass | fails (Q peaks at 1.800 V) | Q peak 0.003 V |
| hdll | tt_025C_1v80 | CLK min_pulse_width rise_constraint | (0.5) | 0.2802 | pass | fails (D=0: push-out +17.8%, -0.000 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.8% |
| hdll | tt_025C_1v80 | CLK min_pulse_width fall_constraint | (0.5) | 0.4955 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +6.3% |
| hdll | tt_025C_1v80 | RESET_B min_pulse_width fall_constraint | (0.5) | 0.5878 | pass | fails (CLK=1 D=0: push-out +5.9%, 1.800 V at the strobe; CLK=1 D=1: push-out +5.9%, 1.800 V at the strobe) | +1.0% |
| hdll | tt_025C_1v80_nbti25 | D setup_rising rise_constraint | (0.5, 0.5) | 0.1380 | pass | fails (push-out +14.8%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_nbti25 | D setup_rising fall_constraint | (0.5, 0.5) | 0.2984 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.8% |
| hdll | tt_025C_1v80_nbti25 | D hold_rising rise_constraint | (0.5, 0.5) | -0.0771 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.6% |
| hdll | tt_025C_1v80_nbti25 | D hold_rising fall_constraint | (0.5, 0.5) | -0.1776 | pass | fails (push-out +15.4%, 1.800 V at the strobe) | +9.9% |
| hdll | tt_025C_1v80_nbti25 | RESET_B recovery_rising rise_constraint | (0.5, 0.5) | -0.3499 | pass | fails (push-out +15.3%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_nbti25 | RESET_B removal_rising rise_constraint | (0.5, 0.5) | 0.6795 | pass | fails (Q peaks at 1.800 V) | Q peak 0.002 V |
| hdll | tt_025C_1v80_nbti25 | CLK min_pulse_width rise_constraint | (0.5) | 0.2942 | pass | fails (D=0: push-out +15.4%, 0.000 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_nbti25 | CLK min_pulse_width fall_constraint | (0.5) | 0.6612 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +8.6% |
| hdll | tt_025C_1v80_nbti25 | RESET_B min_pulse_width fall_constraint | (0.5) | 0.8493 | pass | fails (CLK=1 D=0: push-out -0.0%, 1.800 V at the strobe; CLK=1 D=1: push-out -0.0%, 1.800 V at the strobe) | +0.0% |
| hdll | tt_025C_1v80_nbti30 | D setup_rising rise_constraint | (0.5, 0.5) | 0.1533 | pass | fails (push-out +13.9%, 1.800 V at the strobe) | +9.9% |
| hdll | tt_025C_1v80_nbti30 | D setup_rising fall_constraint | (0.5, 0.5) | 0.3318 | pass | fails (no Q edge, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_nbti30 | D hold_rising rise_constraint | (0.5, 0.5) | -0.0776 | pass | fails (no Q edge, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_nbti30 | D hold_rising fall_constraint | (0.5, 0.5) | -0.1936 | pass | fails (push-out +15.8%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_nbti30 | RESET_B recovery_rising rise_constraint | (0.5, 0.5) | -0.3825 | pass | fails (push-out +15.5%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_nbti30 | RESET_B removal_rising rise_constraint | (0.5, 0.5) | 0.7331 | pass | fails (Q peaks at 1.800 V) | Q peak 0.001 V |
| hdll | tt_025C_1v80_nbti30 | CLK min_pulse_width rise_constraint | (0.5) | 0.3008 | pass | fails (D=0: push-out +13.1%, 0.000 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.9% |
| hdll | tt_025C_1v80_nbti30 | CLK min_pulse_width fall_constraint | (0.5) | 0.7087 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.2% |
| hdll | tt_025C_1v80_nbti30 | RESET_B min_pulse_width fall_constraint | (0.5) | 0.9301 | pass | fails (CLK=1 D=0: push-out +0.0%, 1.800 V at the strobe; CLK=1 D=1: push-out +0.0%, 1.800 V at the strobe) | +0.0% |
| hdll | tt_025C_1v80_pbti10 | D setup_rising rise_constraint | (0.5, 0.5) | 0.1158 | pass | fails (push-out +21.5%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_pbti10 | D setup_rising fall_constraint | (0.5, 0.5) | 0.1692 | pass | fails (push-out +62.7%, -0.000 V at the strobe) | +9.8% |
| hdll | tt_025C_1v80_pbti10 | D hold_rising rise_constraint | (0.5, 0.5) | -0.0806 | pass | fails (no Q edge, 1.800 V at the strobe) | +9.9% |
| hdll | tt_025C_1v80_pbti10 | D hold_rising fall_constraint | (0.5, 0.5) | -0.0895 | pass | fails (push-out +13.1%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_pbti10 | RESET_B recovery_rising rise_constraint | (0.5, 0.5) | -0.2703 | pass | fails (push-out +14.4%, 1.800 V at the strobe) | +10.0% |
| hdll | tt_025C_1v80_pbti10 | RESET_B removal_rising rise_constraint | (0.5, 0.5) | 0.5416 | pass | fails (Q peaks at 1.800 V) | Q peak 0.007 V |
| hdll | tt_025C_1v80_pbti10 | CLK min_pulse_width rise_constraint | (0.5) | 0.3294 | pass | fails (D=0: push-out +24.1%, 0.000 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +9.9% |
| hdll | tt_025C_1v80_pbti10 | CLK min_pulse_width fall_constraint | (0.5) | 0.5009 | pass | fails (D=0: no Q edge, 1.800 V at the strobe; D=1: no Q edge, 0.000 V at the strobe) | +5.9% |
| hdll | tt_025C_1v80_pbti10 | RESET_B min_pulse_width fall_constraint | (0.5) | 0.5885 | pass | fails (CLK=1 D=0: push-out +8.0%, 1.800 V at the strobe; CLK=1 D=1: push-out +8.0%, 1.800 V at the strobe) | +1.4% |

Result: pass.

## Not checked

Only the middle grid point of each table is simulated, so the other points of the grids are not checked here.
