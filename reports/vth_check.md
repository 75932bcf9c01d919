# Threshold check

Made by `python -m frayguard check-vth` in 26.2 s on 12 netlists.

Every device of every written netlist is measured in ngspice at each fixed corner with the constant-current method, on its device line as written. A PMOS |Vth| must move by the corner's nbti and an NMOS Vth by its pbti, relative to the fresh corner. The error is the measured relative shift less the level, in percentage points of the fresh threshold. It must stay within 1% of a non-zero level, given in brackets, and within 0.01 points for a zero level.

| library | corner | devices | PMOS level | worst PMOS error | NMOS level | worst NMOS error |
|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | 98 | 0% | +0.0000 | 0% | +0.0000 |
| hd | tt_025C_1v80_nbti25 | 98 | 25% | -0.036 (-0.14% of level) | 0% | +0.0000 |
| hd | tt_025C_1v80_nbti30 | 98 | 30% | +0.191 (+0.64% of level) | 0% | +0.0000 |
| hd | tt_025C_1v80_pbti10 | 98 | 0% | +0.0000 | 10% | -0.001 (-0.01% of level) |
| hdll | tt_025C_1v80 | 98 | 0% | +0.0000 | 0% | +0.0000 |
| hdll | tt_025C_1v80_nbti25 | 98 | 25% | -0.039 (-0.15% of level) | 0% | +0.0000 |
| hdll | tt_025C_1v80_nbti30 | 98 | 30% | +0.176 (+0.59% of level) | 0% | +0.0000 |
| hdll | tt_025C_1v80_pbti10 | 98 | 0% | +0.0000 | 10% | -0.001 (-0.01% of level) |

Result: pass.
