# Disable delay check

Written by `python -m frayguard check-disable --lib hd --lib hdll --report reports/disable_check.md` in 35.3 s.

Every three_state_disable table of ebufn_2 is read at its middle slew and middle load and compared with a separate ngspice transient at the library's corner. The transient starts from the DC operating point with TE_B low and runs at a fixed 0.5 ps step. Z carries the table's load and a 10 kOhm resistor to the rail it is not driven to. The delay is found in numpy, from TE_B rising through the library's input threshold to Z leaving its operating-point level by 10% of VDD. A point passes when the table is within 5% of the simulated delay or within 2 ps, whichever is larger.

| library | corner | timing type | table | slew (ns) | load (pF) | table (ns) | simulated (ns) | error (%) | error (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | three_state_disable | cell_rise | 0.374419 | 0.0106732 | 0.10242 | 0.10246 | -0.04 | -0.04 | pass |
| hd | tt_025C_1v80 | three_state_disable | cell_fall | 0.374419 | 0.0106732 | -0.11609 | -0.11603 | -0.05 | -0.05 | pass |
| hd | tt_025C_1v80_nbti25 | three_state_disable | cell_rise | 0.374419 | 0.0106732 | 0.10162 | 0.10167 | -0.05 | -0.05 | pass |
| hd | tt_025C_1v80_nbti25 | three_state_disable | cell_fall | 0.374419 | 0.0106732 | -0.11743 | -0.11740 | -0.02 | -0.03 | pass |
| hd | tt_025C_1v80_nbti30 | three_state_disable | cell_rise | 0.374419 | 0.0106732 | 0.10175 | 0.10180 | -0.05 | -0.05 | pass |
| hd | tt_025C_1v80_nbti30 | three_state_disable | cell_fall | 0.374419 | 0.0106732 | -0.11370 | -0.11368 | -0.02 | -0.02 | pass |
| hd | tt_025C_1v80_pbti10 | three_state_disable | cell_rise | 0.374419 | 0.0106732 | 0.12231 | 0.12236 | -0.04 | -0.04 | pass |
| hd | tt_025C_1v80_pbti10 | three_state_disable | cell_fall | 0.374419 | 0.0106732 | -0.11603 | -0.11598 | -0.05 | -0.05 | pass |
| hdll | tt_025C_1v80 | three_state_disable_rise | cell_rise | 0.282311 | 0.0094883 | 0.09170 | 0.09173 | -0.03 | -0.02 | pass |
| hdll | tt_025C_1v80 | three_state_disable_fall | cell_fall | 0.466527 | 0.0287288 | -0.04655 | -0.04653 | -0.04 | -0.02 | pass |
| hdll | tt_025C_1v80_nbti25 | three_state_disable_rise | cell_rise | 0.282311 | 0.0094883 | 0.09192 | 0.09194 | -0.03 | -0.03 | pass |
| hdll | tt_025C_1v80_nbti25 | three_state_disable_fall | cell_fall | 0.466527 | 0.0287288 | -0.01290 | -0.01289 | -0.06 | -0.01 | pass |
| hdll | tt_025C_1v80_nbti30 | three_state_disable_rise | cell_rise | 0.282311 | 0.0094883 | 0.09204 | 0.09207 | -0.03 | -0.03 | pass |
| hdll | tt_025C_1v80_nbti30 | three_state_disable_fall | cell_fall | 0.466527 | 0.0287288 | 0.00635 | 0.00635 | -0.09 | -0.01 | pass |
| hdll | tt_025C_1v80_pbti10 | three_state_disable_rise | cell_rise | 0.282311 | 0.0094883 | 0.10308 | 0.10311 | -0.03 | -0.03 | pass |
| hdll | tt_025C_1v80_pbti10 | three_state_disable_fall | cell_fall | 0.466527 | 0.0287288 | -0.04647 | -0.04646 | -0.04 | -0.02 | pass |

Result: pass.
