# Disable delay check

Written by `python -m frayguard check-disable --lib hd --lib hdll --report reports/disable_check.md` in 53.9 s.

Every three_state_disable table of ebufn_2 is read at its middle slew and middle load and compared with a separate ngspice transient at the library's corner. A stiff source holds Z at 50% of VDD with the table's load beside it, and the cell's netlist is used as it is. The transient starts from the DC operating point with TE_B low and runs at a fixed 0.5 ps step. The check finds the devices whose drain or source is on Z in the netlist and saves the channel current that BSIM4 gives for the MOSFET inside each. The driver's current is the sum of their sizes over the polarity that holds Z, which is PMOS before a 1 to Z edge (cell_fall) and NMOS before a 0 to Z edge (cell_rise). At the operating point it must be at least 1 uA, and the devices of the other polarity must carry no more than 1% of it. The delay is found in numpy, from TE_B rising through the library's input threshold to the driver's current falling to 10% of its value at the operating point. That current must cross 10% once and only after the TE_B edge starts, or the corner fails. Neither the current into the stiff source nor the terminal current of the devices is used, because both carry capacitive charge currents that the TE_B edge disturbs. A point passes when the table is within 5% of the simulated delay or within 2 ps, whichever is larger.

| library | corner | timing type | table | slew (ns) | load (pF) | table (ns) | simulated (ns) | error (%) | error (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | three_state_disable | cell_rise | 0.282311 | 0.0106732 | 0.09854 | 0.09852 | +0.03 | +0.02 | pass |
| hd | tt_025C_1v80 | three_state_disable | cell_fall | 0.282311 | 0.0106732 | 0.00989 | 0.00987 | +0.16 | +0.02 | pass |
| hd | tt_025C_1v80_nbti25 | three_state_disable | cell_rise | 0.282311 | 0.0106732 | 0.09832 | 0.09830 | +0.02 | +0.02 | pass |
| hd | tt_025C_1v80_nbti25 | three_state_disable | cell_fall | 0.282311 | 0.0106732 | -0.02101 | -0.02104 | +0.14 | +0.03 | pass |
| hd | tt_025C_1v80_nbti30 | three_state_disable | cell_rise | 0.282311 | 0.0106732 | 0.09843 | 0.09841 | +0.02 | +0.02 | pass |
| hd | tt_025C_1v80_nbti30 | three_state_disable | cell_fall | 0.282311 | 0.0106732 | -0.02440 | -0.02443 | +0.10 | +0.03 | pass |
| hd | tt_025C_1v80_pbti10 | three_state_disable | cell_rise | 0.282311 | 0.0106732 | 0.11558 | 0.11558 | -0.00 | -0.01 | pass |
| hd | tt_025C_1v80_pbti10 | three_state_disable | cell_fall | 0.282311 | 0.0106732 | 0.01016 | 0.01014 | +0.12 | +0.01 | pass |
| hdll | tt_025C_1v80 | three_state_disable_rise | cell_rise | 0.282311 | 0.0094883 | 0.09221 | 0.09212 | +0.09 | +0.08 | pass |
| hdll | tt_025C_1v80 | three_state_disable_fall | cell_fall | 0.122474 | 0.0094883 | 0.03978 | 0.03975 | +0.07 | +0.03 | pass |
| hdll | tt_025C_1v80_nbti25 | three_state_disable_rise | cell_rise | 0.282311 | 0.0094883 | 0.09231 | 0.09226 | +0.06 | +0.05 | pass |
| hdll | tt_025C_1v80_nbti25 | three_state_disable_fall | cell_fall | 0.122474 | 0.0094883 | 0.05081 | 0.05080 | +0.02 | +0.01 | pass |
| hdll | tt_025C_1v80_nbti30 | three_state_disable_rise | cell_rise | 0.282311 | 0.0094883 | 0.09239 | 0.09236 | +0.04 | +0.03 | pass |
| hdll | tt_025C_1v80_nbti30 | three_state_disable_fall | cell_fall | 0.122474 | 0.0094883 | 0.05703 | 0.05696 | +0.13 | +0.08 | pass |
| hdll | tt_025C_1v80_pbti10 | three_state_disable_rise | cell_rise | 0.282311 | 0.0094883 | 0.10581 | 0.10570 | +0.10 | +0.11 | pass |
| hdll | tt_025C_1v80_pbti10 | three_state_disable_fall | cell_fall | 0.122474 | 0.0094883 | 0.04021 | 0.04020 | +0.01 | +0.01 | pass |

Result: pass.
