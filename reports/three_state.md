# Three-state driver's own load

Written by `python -m frayguard three-state --lib hd --lib hdll`, started 2026-12-21 12:15 UTC on 2
cores, at commit 9d6b777, and run in 11 s.

ebufn_2 drives an internal net with TE_B held low. The net joins Z to a21oi_2 A1 (A2 high and B1
low), mux2_1 A0 (A1 low and S low) and xor2_1 A (B low), with no wire parasitics. A has a slew of
0.1 ns in OpenSTA and the matching ramp in ngspice, which runs the extracted netlists of all four
cells from rest.

OpenSTA reads the written library and loads Z with the load pins and with Z's own capacitance, which
is written with the driver off. Our tables take the load index as the external load, with the cell's
own junctions inside the extracted netlist, so Z's capacitance is counted twice. Every run checks
that OpenSTA's load is the pins' sum with Z's capacitance, within 0.001 fF, and that its delay is
the written table at that load, within 0.1 ps. The column without Z is the same table at the load
pins alone. The effect is OpenSTA less ngspice, in ps and in % of ngspice.

| library | corner | edge at Z | load pins (fF) | Z (fF) | ngspice (ps) | OpenSTA (ps) | without Z (ps) | effect (ps) | effect | without Z against ngspice |
|---|---|---|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | rise | 10.88 | 5.37 | 199.2 | 247.4 | 204.1 | +48.2 | +24.2% | +2.5% |
| hd | tt_025C_1v80 | fall | 10.91 | 4.80 | 193.1 | 214.2 | 199.4 | +21.0 | +10.9% | +3.3% |
| hd | tt_025C_1v80_nbti25 | rise | 10.45 | 4.85 | 274.1 | 347.9 | 281.4 | +73.7 | +26.9% | +2.7% |
| hd | tt_025C_1v80_nbti25 | fall | 10.48 | 4.80 | 247.5 | 270.0 | 254.1 | +22.5 | +9.1% | +2.7% |
| hd | tt_025C_1v80_nbti30 | rise | 10.36 | 4.75 | 299.3 | 382.5 | 308.1 | +83.2 | +27.8% | +2.9% |
| hd | tt_025C_1v80_nbti30 | fall | 10.40 | 4.80 | 264.6 | 287.5 | 271.1 | +22.9 | +8.7% | +2.5% |
| hd | tt_025C_1v80_pbti10 | rise | 10.81 | 5.37 | 206.4 | 255.4 | 212.2 | +48.9 | +23.7% | +2.8% |
| hd | tt_025C_1v80_pbti10 | fall | 10.84 | 4.73 | 201.8 | 224.5 | 208.5 | +22.6 | +11.2% | +3.3% |
| hdll | tt_025C_1v80 | rise | 11.68 | 5.81 | 223.3 | 280.6 | 226.9 | +57.3 | +25.7% | +1.6% |
| hdll | tt_025C_1v80 | fall | 11.71 | 5.07 | 211.1 | 235.2 | 218.5 | +24.1 | +11.4% | +3.5% |
| hdll | tt_025C_1v80_nbti25 | rise | 11.17 | 5.21 | 325.9 | 416.0 | 331.0 | +90.1 | +27.6% | +1.5% |
| hdll | tt_025C_1v80_nbti25 | fall | 11.20 | 5.07 | 289.3 | 315.8 | 296.9 | +26.5 | +9.1% | +2.6% |
| hdll | tt_025C_1v80_nbti30 | rise | 11.08 | 5.08 | 360.7 | 463.0 | 367.3 | +102.4 | +28.4% | +1.8% |
| hdll | tt_025C_1v80_nbti30 | fall | 11.11 | 5.07 | 315.3 | 342.6 | 322.9 | +27.3 | +8.7% | +2.4% |
| hdll | tt_025C_1v80_pbti10 | rise | 11.60 | 5.81 | 229.8 | 287.8 | 234.3 | +58.0 | +25.2% | +1.9% |
| hdll | tt_025C_1v80_pbti10 | fall | 11.63 | 5.05 | 221.0 | 247.1 | 228.9 | +26.0 | +11.8% | +3.6% |

Largest effect: hd +83.2 ps (+27.8%, tt_025C_1v80_nbti30 rise), hdll +102.4 ps (+28.4%, tt_025C_1v80_nbti30 rise).
