# Timed path

Written by `python -m frayguard path`, started 2026-12-21 06:28 UTC on 8 cores, at commit 50007a9.
The registered design in frayguard/path/ is mapped by Yosys onto each written library, proved equal
to its RTL with the library's functions, placed and globally routed by OpenROAD on the kit's LEF,
and timed by OpenSTA from the Liberty and the SPEF with a clock slew of 0.1 ns. The same netlist is
run in ngspice from the extracted aged cell netlists with the SPEF's resistors and capacitors. D
runs from the launch flop's CLK pin (50%) to the capture flop's D (50%), for each edge at D. A
launch that rises makes D rise. The error is OpenSTA's arrival less D, over D, and must stay within
10%. The SDF column is OpenSTA's arrival in a second session that reads the SDF it wrote.

| library | corner | edge at D | D (ns) | OpenSTA (ns) | error | with SDF (ns) | slower |
|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | rise | 0.9263 | 0.9557 | +3.17% | 0.9557 |  |
| hd | tt_025C_1v80 | fall | 1.3237 | 1.3459 | +1.67% | 1.3459 | yes |
| hd | tt_025C_1v80_nbti25 | rise | 1.2128 | 1.2479 | +2.89% | 1.2479 |  |
| hd | tt_025C_1v80_nbti25 | fall | 1.8847 | 1.9139 | +1.55% | 1.9139 | yes |
| hd | tt_025C_1v80_nbti30 | rise | 1.3074 | 1.3429 | +2.71% | 1.3429 |  |
| hd | tt_025C_1v80_nbti30 | fall | 2.0706 | 2.1029 | +1.56% | 2.1029 | yes |
| hd | tt_025C_1v80_pbti10 | rise | 0.9885 | 1.0179 | +2.97% | 1.0179 |  |
| hd | tt_025C_1v80_pbti10 | fall | 1.3957 | 1.4189 | +1.66% | 1.4189 | yes |
| hdll | tt_025C_1v80 | rise | 1.0060 | 1.0379 | +3.18% | 1.0379 |  |
| hdll | tt_025C_1v80 | fall | 1.4683 | 1.4899 | +1.47% | 1.4899 | yes |
| hdll | tt_025C_1v80_nbti25 | rise | 1.3620 | 1.3999 | +2.78% | 1.3999 |  |
| hdll | tt_025C_1v80_nbti25 | fall | 2.1744 | 2.2019 | +1.26% | 2.2019 | yes |
| hdll | tt_025C_1v80_nbti30 | rise | 1.4825 | 1.5219 | +2.66% | 1.5219 |  |
| hdll | tt_025C_1v80_nbti30 | fall | 2.4124 | 2.4409 | +1.18% | 2.4409 | yes |
| hdll | tt_025C_1v80_pbti10 | rise | 1.0718 | 1.1049 | +3.10% | 1.1049 |  |
| hdll | tt_025C_1v80_pbti10 | fall | 1.5453 | 1.5699 | +1.60% | 1.5699 | yes |

The stage of each run whose delay differs most between ngspice and OpenSTA, a cell from its input pin to the pin named or the wire before it (ps):

| library | corner | edge at D | stage ending at | ngspice | OpenSTA | difference |
|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | rise | path_nand/Y | 72.5 | 87.4 | +14.9 |
| hd | tt_025C_1v80 | fall | path_xor/X | 311.1 | 323.0 | +11.9 |
| hd | tt_025C_1v80_nbti25 | rise | _6_/Q | 550.3 | 563.4 | +13.1 |
| hd | tt_025C_1v80_nbti25 | fall | path_xor/X | 480.5 | 500.6 | +20.1 |
| hd | tt_025C_1v80_nbti30 | rise | _6_/Q | 594.1 | 609.0 | +14.9 |
| hd | tt_025C_1v80_nbti30 | fall | path_xor/X | 538.7 | 562.4 | +23.7 |
| hd | tt_025C_1v80_pbti10 | rise | path_nand/Y | 74.8 | 92.0 | +17.1 |
| hd | tt_025C_1v80_pbti10 | fall | path_xor/X | 317.4 | 330.3 | +12.9 |
| hdll | tt_025C_1v80 | rise | path_nand/Y | 79.7 | 94.2 | +14.5 |
| hdll | tt_025C_1v80 | fall | path_xor/X | 348.4 | 358.4 | +10.0 |
| hdll | tt_025C_1v80_nbti25 | rise | _6_/Q | 606.7 | 620.8 | +14.1 |
| hdll | tt_025C_1v80_nbti25 | fall | path_xor/X | 554.3 | 575.7 | +21.4 |
| hdll | tt_025C_1v80_nbti30 | rise | _6_/Q | 662.0 | 678.4 | +16.4 |
| hdll | tt_025C_1v80_nbti30 | fall | path_xor/X | 626.0 | 650.0 | +24.0 |
| hdll | tt_025C_1v80_pbti10 | rise | path_nand/Y | 82.4 | 99.6 | +17.2 |
| hdll | tt_025C_1v80_pbti10 | fall | path_xor/X | 354.5 | 366.3 | +11.8 |

Cells on OpenSTA's worst path:

- hd tt_025C_1v80: dfrtp_1 a21oi_2 xor2_1 nand3_4 mux2_1 dfrtp_1
- hd tt_025C_1v80_nbti25: dfrtp_1 a21oi_2 xor2_1 nand3_4 mux2_1 dfrtp_1
- hd tt_025C_1v80_nbti30: dfrtp_1 a21oi_2 xor2_1 nand3_4 mux2_1 dfrtp_1
- hd tt_025C_1v80_pbti10: dfrtp_1 a21oi_2 xor2_1 nand3_4 mux2_1 dfrtp_1
- hdll tt_025C_1v80: dfrtp_1 a21oi_2 xor2_1 nand3_4 mux2_1 dfrtp_1
- hdll tt_025C_1v80_nbti25: dfrtp_1 a21oi_2 xor2_1 nand3_4 mux2_1 dfrtp_1
- hdll tt_025C_1v80_nbti30: dfrtp_1 a21oi_2 xor2_1 nand3_4 mux2_1 dfrtp_1
- hdll tt_025C_1v80_pbti10: dfrtp_1 a21oi_2 xor2_1 nand3_4 mux2_1 dfrtp_1

Worst error: hd +3.17%, hdll +3.18%.
