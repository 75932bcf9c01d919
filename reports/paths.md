# Timed paths

Each design in frayguard/path/ is mapped by Yosys onto each written library, proved equal to its RTL
with the library's functions, placed and globally routed by OpenROAD on the kit's LEF, and timed by
OpenSTA from the Liberty and the SPEF with a clock slew of 0.1 ns, from the launch flop's CLK to the
capture flop's D. The same netlist is run in ngspice from the extracted aged cell netlists with the
SPEF's resistors and capacitors. D runs from the launch flop's CLK pin (50%) to the capture flop's D
(50%), for each edge at D, and the launch flop's edge for each is the one that OpenSTA's path gives.
The error is OpenSTA's arrival less D, over D, and must stay within 10%. The SDF column is OpenSTA's
arrival in a second session that reads the SDF it wrote.

## registered_path

Written by `python -m frayguard path`, started 2026-12-21 12:15 UTC on 2 cores, at commit 9d6b777
with uncommitted changes. The design is registered_path in frayguard/path/registered, launched by
launch and captured by capture, with the inputs held at aoi_a2 1, aoi_b1 0, enable_n 0, mux_a0 0,
mux_a1 1, nand_b 1, nand_c 1, rst_n 1, xor_b 0.

| library | corner | edge at D | launch Q | D (ns) | OpenSTA (ns) | error | with SDF (ns) | slower |
|---|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | rise | rise | 0.9263 | 0.9556 | +3.16% | 0.9556 |  |
| hd | tt_025C_1v80 | fall | fall | 1.3237 | 1.3457 | +1.66% | 1.3457 | yes |
| hd | tt_025C_1v80_nbti25 | rise | rise | 1.2128 | 1.2474 | +2.86% | 1.2474 |  |
| hd | tt_025C_1v80_nbti25 | fall | fall | 1.8847 | 1.9137 | +1.54% | 1.9137 | yes |
| hd | tt_025C_1v80_nbti30 | rise | rise | 1.3074 | 1.3431 | +2.73% | 1.3431 |  |
| hd | tt_025C_1v80_nbti30 | fall | fall | 2.0706 | 2.1025 | +1.54% | 2.1025 | yes |
| hd | tt_025C_1v80_pbti10 | rise | rise | 0.9885 | 1.0182 | +3.00% | 1.0182 |  |
| hd | tt_025C_1v80_pbti10 | fall | fall | 1.3957 | 1.4193 | +1.69% | 1.4193 | yes |
| hdll | tt_025C_1v80 | rise | rise | 1.0060 | 1.0377 | +3.16% | 1.0377 |  |
| hdll | tt_025C_1v80 | fall | fall | 1.4683 | 1.4895 | +1.44% | 1.4895 | yes |
| hdll | tt_025C_1v80_nbti25 | rise | rise | 1.3620 | 1.3996 | +2.76% | 1.3996 |  |
| hdll | tt_025C_1v80_nbti25 | fall | fall | 2.1744 | 2.2019 | +1.26% | 2.2019 | yes |
| hdll | tt_025C_1v80_nbti30 | rise | rise | 1.4825 | 1.5216 | +2.64% | 1.5216 |  |
| hdll | tt_025C_1v80_nbti30 | fall | fall | 2.4124 | 2.4410 | +1.18% | 2.4410 | yes |
| hdll | tt_025C_1v80_pbti10 | rise | rise | 1.0718 | 1.1046 | +3.07% | 1.1046 |  |
| hdll | tt_025C_1v80_pbti10 | fall | fall | 1.5453 | 1.5696 | +1.58% | 1.5696 | yes |

The stage of each run whose delay differs most between ngspice and OpenSTA, a cell from its input pin to the pin named or the wire before it (ps):

| library | corner | edge at D | stage ending at | ngspice | OpenSTA | difference |
|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | rise | path_nand/Y | 72.5 | 87.4 | +14.9 |
| hd | tt_025C_1v80 | fall | path_xor/X | 311.1 | 323.0 | +11.9 |
| hd | tt_025C_1v80_nbti25 | rise | _6_/Q | 550.3 | 563.4 | +13.1 |
| hd | tt_025C_1v80_nbti25 | fall | path_xor/X | 480.5 | 500.2 | +19.7 |
| hd | tt_025C_1v80_nbti30 | rise | _6_/Q | 594.1 | 608.9 | +14.8 |
| hd | tt_025C_1v80_nbti30 | fall | path_xor/X | 538.7 | 562.0 | +23.3 |
| hd | tt_025C_1v80_pbti10 | rise | path_nand/Y | 74.8 | 91.9 | +17.1 |
| hd | tt_025C_1v80_pbti10 | fall | path_xor/X | 317.4 | 330.2 | +12.9 |
| hdll | tt_025C_1v80 | rise | path_nand/Y | 79.7 | 94.2 | +14.5 |
| hdll | tt_025C_1v80 | fall | path_xor/X | 348.4 | 358.0 | +9.6 |
| hdll | tt_025C_1v80_nbti25 | rise | _6_/Q | 606.7 | 620.8 | +14.1 |
| hdll | tt_025C_1v80_nbti25 | fall | path_xor/X | 554.3 | 575.4 | +21.0 |
| hdll | tt_025C_1v80_nbti30 | rise | _6_/Q | 662.0 | 678.4 | +16.4 |
| hdll | tt_025C_1v80_nbti30 | fall | path_xor/X | 626.0 | 649.4 | +23.4 |
| hdll | tt_025C_1v80_pbti10 | rise | path_nand/Y | 82.4 | 99.7 | +17.2 |
| hdll | tt_025C_1v80_pbti10 | fall | path_xor/X | 354.5 | 366.5 | +12.0 |

Cells on OpenSTA's timed path:

- hd tt_025C_1v80: dfrtp_1 a21oi_2 xor2_1 nand3_4 mux2_1 dfrtp_1
- hd tt_025C_1v80_nbti25: dfrtp_1 a21oi_2 xor2_1 nand3_4 mux2_1 dfrtp_1
- hd tt_025C_1v80_nbti30: dfrtp_1 a21oi_2 xor2_1 nand3_4 mux2_1 dfrtp_1
- hd tt_025C_1v80_pbti10: dfrtp_1 a21oi_2 xor2_1 nand3_4 mux2_1 dfrtp_1
- hdll tt_025C_1v80: dfrtp_1 a21oi_2 xor2_1 nand3_4 mux2_1 dfrtp_1
- hdll tt_025C_1v80_nbti25: dfrtp_1 a21oi_2 xor2_1 nand3_4 mux2_1 dfrtp_1
- hdll tt_025C_1v80_nbti30: dfrtp_1 a21oi_2 xor2_1 nand3_4 mux2_1 dfrtp_1
- hdll tt_025C_1v80_pbti10: dfrtp_1 a21oi_2 xor2_1 nand3_4 mux2_1 dfrtp_1

Worst error: hd +3.16%, hdll +3.16%.

## fanout_path

Written by `python -m frayguard path`, started 2026-12-21 12:15 UTC on 2 cores, at commit 9d6b777
with uncommitted changes. The design is fanout_path in frayguard/path/fanout, launched by launch and
captured by capture, with the inputs held at aoi_a1 1, aoi_a2 0, enable_n 0, mux_a1 1, mux_s 0,
nand_a 1, nand_b 1, rst_n 1, xor_a 1.

| library | corner | edge at D | launch Q | D (ns) | OpenSTA (ns) | error | with SDF (ns) | slower |
|---|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | rise | fall | 1.1972 | 1.2575 | +5.03% | 1.2575 |  |
| hd | tt_025C_1v80 | fall | rise | 1.4516 | 1.4566 | +0.34% | 1.4566 | yes |
| hd | tt_025C_1v80_nbti30 | rise | fall | 1.7372 | 1.8419 | +6.02% | 1.8419 |  |
| hd | tt_025C_1v80_nbti30 | fall | rise | 2.2634 | 2.2514 | -0.53% | 2.2514 | yes |
| hdll | tt_025C_1v80 | rise | fall | 1.3631 | 1.4391 | +5.57% | 1.4391 |  |
| hdll | tt_025C_1v80 | fall | rise | 1.6333 | 1.6346 | +0.08% | 1.6346 | yes |
| hdll | tt_025C_1v80_nbti30 | rise | fall | 2.0944 | 2.2385 | +6.88% | 2.2385 |  |
| hdll | tt_025C_1v80_nbti30 | fall | rise | 2.6621 | 2.6439 | -0.68% | 2.6439 | yes |

The stage of each run whose delay differs most between ngspice and OpenSTA, a cell from its input pin to the pin named or the wire before it (ps):

| library | corner | edge at D | stage ending at | ngspice | OpenSTA | difference |
|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | rise | path_bus/Z | 208.4 | 255.0 | +46.6 |
| hd | tt_025C_1v80 | fall | path_bus/Z | 177.4 | 189.5 | +12.1 |
| hd | tt_025C_1v80_nbti30 | rise | path_bus/Z | 339.6 | 424.7 | +85.2 |
| hd | tt_025C_1v80_nbti30 | fall | path_mux/X | 530.4 | 511.8 | -18.7 |
| hdll | tt_025C_1v80 | rise | path_bus/Z | 254.1 | 311.9 | +57.8 |
| hdll | tt_025C_1v80 | fall | path_bus/Z | 209.7 | 225.2 | +15.5 |
| hdll | tt_025C_1v80_nbti30 | rise | path_bus/Z | 431.7 | 541.5 | +109.9 |
| hdll | tt_025C_1v80_nbti30 | fall | path_xor/X | 937.2 | 917.2 | -20.0 |

Cells on OpenSTA's timed path:

- hd tt_025C_1v80: dfrtp_1 a21oi_2 ebufn_2 xor2_1 nand3_4 mux2_1 dfrtp_1
- hd tt_025C_1v80_nbti30: dfrtp_1 a21oi_2 ebufn_2 xor2_1 nand3_4 mux2_1 dfrtp_1
- hdll tt_025C_1v80: dfrtp_1 a21oi_2 ebufn_2 xor2_1 nand3_4 mux2_1 dfrtp_1
- hdll tt_025C_1v80_nbti30: dfrtp_1 a21oi_2 ebufn_2 xor2_1 nand3_4 mux2_1 dfrtp_1

Worst error: hd +6.02%, hdll +6.88%.
