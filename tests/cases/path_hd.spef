*SPEF "ieee 1481-1999"
*DESIGN "registered_path"
*DATE "11:11:11 Fri 11 11, 1111"
*VENDOR "The OpenROAD Project"
*PROGRAM "OpenROAD"
*VERSION "1.0"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*PORTS
aoi_a2 I
aoi_b1 I
clk I
data I
enable_n I
mux_a0 I
mux_a1 I
nand_b I
nand_c I
out O
rst_n I
xor_b I

*D_NET _0_ 0.000837743
*CONN
*I _5_:Y O *D sky130_fd_sc_hd__nand3_4
*I _8_:D I *D sky130_fd_sc_hd__dfrtp_1
*CAP
1 _0_:2 0.000418871
*RES
1 _0_:1 _0_:2 0.00924915
2 _8_:D _0_:2 0.0121421
3 _5_:Y _0_:2 0.0106956
*END

*D_NET _1_ 0.00295335
*CONN
*I _4_:X O *D sky130_fd_sc_hd__mux2_1
*I _5_:A I *D sky130_fd_sc_hd__nand3_4
*CAP
1 _1_:2 0.000817488
2 _1_:3 0.000594694
3 _1_:4 0.000470004
4 _1_:5 0.000470004
5 _1_:6 0.000189182
*RES
1 _1_:1 _1_:2 0.00924915
2 _1_:2 _1_:3 0.00616101
3 _1_:3 _1_:4 0.0045
4 _1_:4 _1_:5 0.00616101
5 _1_:5 _1_:6 0.0045
6 _1_:6 _1_:7 0.00924915
7 _5_:A _1_:2 0.0115573
8 _4_:X _1_:6 0.0112091
*END

*D_NET _2_ 0.00391348
*CONN
*I _3_:X O *D sky130_fd_sc_hd__xor2_1
*I _4_:A1 I *D sky130_fd_sc_hd__mux2_1
*I _9_:A I *D sky130_fd_sc_hd__ebufn_2
*CAP
1 _2_:2 0.00115965
2 _2_:3 0.000594694
3 _2_:4 0.000470004
4 _2_:5 0.000470004
5 _2_:6 0.000327082
*RES
1 _2_:1 _2_:2 0.00924915
2 _2_:2 _2_:3 0.00616101
3 _2_:3 _2_:4 0.0045
4 _2_:5 _2_:4 0.00616101
5 _2_:5 _2_:6 0.0045
6 _2_:6 _2_:7 0.00924915
7 _9_:A _2_:6 0.0126377
8 _4_:A1 _2_:2 0.0105885
9 _3_:X _2_:2 0.0137628
*END

*D_NET aoi_a2 0.00231612
*CONN
*P aoi_a2 I
*I path_aoi:A2 I *D sky130_fd_sc_hd__a21oi_2
*CAP
1 aoi_a2:1 0.000897775
2 aoi_a2:2 0.000470004
3 aoi_a2:3 0.000260286
*RES
1 aoi_a2:1 aoi_a2:2 0.00616101
2 aoi_a2:2 aoi_a2:3 0.0045
3 aoi_a2:3 aoi_a2:4 0.00924915
4 path_aoi:A2 aoi_a2:3 0.0119457
5 aoi_a2 aoi_a2:1 0.00560741
*END

*D_NET aoi_b1 0.00317702
*CONN
*P aoi_b1 I
*I path_aoi:B1 I *D sky130_fd_sc_hd__a21oi_2
*CAP
1 aoi_b1:1 0.000803775
2 aoi_b1:2 0.000470004
3 aoi_b1:3 0.000594694
4 aoi_b1:4 0.000784737
*RES
1 aoi_b1:1 aoi_b1:2 0.00616101
2 aoi_b1:2 aoi_b1:3 0.0045
3 aoi_b1:3 aoi_b1:4 0.00616101
4 aoi_b1:4 aoi_b1:5 0.00924915
5 path_aoi:B1 aoi_b1:4 0.011218
6 aoi_b1 aoi_b1:1 0.00437521
*END

*D_NET aoi_y 0.00330413
*CONN
*I path_aoi:Y O *D sky130_fd_sc_hd__a21oi_2
*I path_xor:A I *D sky130_fd_sc_hd__xor2_1
*CAP
1 aoi_y:2 0.00103554
2 aoi_y:3 0.000594694
3 aoi_y:4 0.000470004
4 aoi_y:5 0.000470004
5 aoi_y:6 0.000146519
*RES
1 aoi_y:1 aoi_y:2 0.00924915
2 aoi_y:2 aoi_y:3 0.00616101
3 aoi_y:3 aoi_y:4 0.0045
4 aoi_y:5 aoi_y:4 0.00616101
5 aoi_y:5 aoi_y:6 0.0045
6 aoi_y:6 aoi_y:7 0.00924915
7 path_xor:A aoi_y:2 0.0138163
8 path_aoi:Y aoi_y:6 0.0107671
*END

*D_NET capture 0.00117818
*CONN
*I _3_:A I *D sky130_fd_sc_hd__xor2_1
*I _7_:Q O *D sky130_fd_sc_hd__dfrtp_1
*CAP
1 capture:2 0.000589092
*RES
1 capture:1 capture:2 0.00924915
2 _7_:Q capture:2 0.0123297
3 _3_:A capture:2 0.0122716
*END

*D_NET clk 0.00639188
*CONN
*P clk I
*I _6_:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I _7_:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I _8_:CLK I *D sky130_fd_sc_hd__dfrtp_1
*CAP
1 clk:1 0.000866442
2 clk:2 0.000940008
3 clk:3 0.000594694
4 clk:4 0.000470004
5 clk:5 0.000594694
6 clk:6 0.000826969
7 clk:9 0.00103253
*RES
1 clk:1 clk:2 0.00616101
2 clk:2 clk:3 0.0045
3 clk:2 clk:4 0.00616101
4 clk:4 clk:5 0.0045
5 clk:6 clk:5 0.00616101
6 clk:6 clk:7 0.00924915
7 clk:8 clk:9 0.00924915
8 clk:9 clk:3 0.00616101
9 _8_:CLK clk:9 0.0109233
10 _7_:CLK clk:6 0.0116555
11 _6_:CLK clk:9 0.0121109
12 clk clk:1 0.00519668
*END

*D_NET data 0.00374734
*CONN
*P data I
*I _6_:D I *D sky130_fd_sc_hd__dfrtp_1
*CAP
1 data:2 0.000954096
2 data:3 0.000594694
3 data:4 0.000470004
4 data:5 0.000919573
*RES
1 data:1 data:2 0.00924915
2 data:2 data:3 0.00616101
3 data:3 data:4 0.0045
4 data:5 data:4 0.00616101
5 _6_:D data:2 0.0129725
6 data data:5 0.00589314
*END

*D_NET enable_n 0.00347807
*CONN
*P enable_n I
*I _9_:TE_B I *D sky130_fd_sc_hd__ebufn_2
*CAP
1 enable_n:1 0.000856906
2 enable_n:2 0.000470004
3 enable_n:3 0.000594694
4 enable_n:4 0.000882129
*RES
1 enable_n:1 enable_n:2 0.00616101
2 enable_n:2 enable_n:3 0.0045
3 enable_n:3 enable_n:4 0.00616101
4 enable_n:4 enable_n:5 0.00924915
5 _9_:TE_B enable_n:4 0.012227
6 enable_n enable_n:1 0.00507167
*END

*D_NET launch 0.00364371
*CONN
*I _4_:S I *D sky130_fd_sc_hd__mux2_1
*I _6_:Q O *D sky130_fd_sc_hd__dfrtp_1
*I path_aoi:A1 I *D sky130_fd_sc_hd__a21oi_2
*CAP
1 launch:2 0.000660627
2 launch:3 0.000594694
3 launch:4 0.000470004
4 launch:5 0.000470004
5 launch:6 0.000691224
*RES
1 launch:1 launch:2 0.00924915
2 launch:2 launch:3 0.00616101
3 launch:3 launch:4 0.0045
4 launch:5 launch:4 0.00616101
5 launch:5 launch:6 0.0045
6 launch:6 launch:7 0.00924915
7 path_aoi:A1 launch:6 0.0127225
8 _6_:Q launch:6 0.0129368
9 _4_:S launch:2 0.00993221
*END

*D_NET mux_a0 0.0032948
*CONN
*P mux_a0 I
*I path_mux:A0 I *D sky130_fd_sc_hd__mux2_1
*CAP
1 mux_a0:1 0.00135824
2 mux_a0:2 0.000940008
3 mux_a0:3 0.000289159
*RES
1 mux_a0:1 mux_a0:2 0.012322
2 mux_a0:2 mux_a0:3 0.0045
3 mux_a0:3 mux_a0:4 0.00924915
4 path_mux:A0 mux_a0:3 0.0122448
5 mux_a0 mux_a0:1 0.00548241
*END

*D_NET mux_a1 0.00324618
*CONN
*P mux_a1 I
*I path_mux:A1 I *D sky130_fd_sc_hd__mux2_1
*CAP
1 mux_a1:1 0.00129558
2 mux_a1:2 0.000940008
3 mux_a1:3 0.000327513
*RES
1 mux_a1:1 mux_a1:2 0.012322
2 mux_a1:2 mux_a1:3 0.0045
3 mux_a1:3 mux_a1:4 0.00924915
4 path_mux:A1 mux_a1:3 0.0126422
5 mux_a1 mux_a1:1 0.00466094
*END

*D_NET mux_x 0.000902383
*CONN
*I _7_:D I *D sky130_fd_sc_hd__dfrtp_1
*I path_mux:X O *D sky130_fd_sc_hd__mux2_1
*CAP
1 mux_x:2 0.000451192
*RES
1 mux_x:1 mux_x:2 0.00924915
2 path_mux:X mux_x:2 0.0105483
3 _7_:D mux_x:2 0.0126243
*END

*D_NET nand_b 0.00160545
*CONN
*P nand_b I
*I path_nand:B I *D sky130_fd_sc_hd__nand3_4
*CAP
1 nand_b:2 0.000389998
2 nand_b:4 0.000412727
*RES
1 nand_b:1 nand_b:2 0.00924915
2 nand_b:2 nand_b:3 0.0045
3 nand_b:3 nand_b:4 0.00336879
4 path_nand:B nand_b:2 0.0132895
5 nand_b nand_b:4 0.00397051
*END

*D_NET nand_c 0.00255291
*CONN
*P nand_c I
*I path_nand:C I *D sky130_fd_sc_hd__nand3_4
*CAP
1 nand_c:2 0.000552031
2 nand_c:4 0.000724422
*RES
1 nand_c:1 nand_c:2 0.00924915
2 nand_c:2 nand_c:3 0.0045
3 nand_c:3 nand_c:4 0.00336879
4 path_nand:C nand_c:2 0.0149682
5 nand_c nand_c:4 0.00442494
*END

*D_NET nand_y 0.00331275
*CONN
*I path_mux:S I *D sky130_fd_sc_hd__mux2_1
*I path_nand:Y O *D sky130_fd_sc_hd__nand3_4
*CAP
1 nand_y:2 0.000738196
2 nand_y:3 0.000594694
3 nand_y:4 0.000470004
4 nand_y:5 0.000470004
5 nand_y:6 0.000448175
*RES
1 nand_y:1 nand_y:2 0.00924915
2 nand_y:2 nand_y:3 0.00616101
3 nand_y:3 nand_y:4 0.0045
4 nand_y:5 nand_y:4 0.00616101
5 nand_y:5 nand_y:6 0.0045
6 nand_y:6 nand_y:7 0.00924915
7 path_nand:Y nand_y:6 0.0138922
8 path_mux:S nand_y:2 0.0107358
*END

*D_NET out 0.00292499
*CONN
*P out O
*I _9_:Z O *D sky130_fd_sc_hd__ebufn_2
*CAP
1 out:1 0.000741107
2 out:2 0.000470004
3 out:3 0.000594694
4 out:4 0.000721389
*RES
1 out:1 out:2 0.00616101
2 out:2 out:3 0.0045
3 out:3 out:4 0.00616101
4 out:4 out:5 0.00924915
5 _9_:Z out:4 0.0105617
6 out out:1 0.00355374
*END

*D_NET parity 0.00233625
*CONN
*I _3_:B I *D sky130_fd_sc_hd__xor2_1
*I _4_:A0 I *D sky130_fd_sc_hd__mux2_1
*I _8_:Q O *D sky130_fd_sc_hd__dfrtp_1
*CAP
1 parity:2 0.000250806
2 parity:3 0.000470004
3 parity:4 0.000470004
4 parity:5 0.000447313
*RES
1 parity:1 parity:2 0.00924915
2 parity:2 parity:3 0.0045
3 parity:3 parity:4 0.00616101
4 parity:4 parity:5 0.0045
5 parity:5 parity:6 0.00924915
6 _8_:Q parity:2 0.0118475
7 _4_:A0 parity:5 0.0101912
8 _3_:B parity:5 0.0129413
*END

*D_NET rst_n 0.00598744
*CONN
*P rst_n I
*I _6_:RESET_B I *D sky130_fd_sc_hd__dfrtp_1
*I _7_:RESET_B I *D sky130_fd_sc_hd__dfrtp_1
*I _8_:RESET_B I *D sky130_fd_sc_hd__dfrtp_1
*CAP
1 rst_n:1 0.000762905
2 rst_n:2 0.000940008
3 rst_n:3 0.000594694
4 rst_n:4 0.000470004
5 rst_n:5 0.000594694
6 rst_n:6 0.000760605
7 rst_n:7 0.00100021
*RES
1 rst_n:1 rst_n:2 0.00616101
2 rst_n:2 rst_n:3 0.0045
3 rst_n:2 rst_n:4 0.00616101
4 rst_n:4 rst_n:5 0.0045
5 rst_n:5 rst_n:6 0.00616101
6 rst_n:3 rst_n:7 0.00616101
7 _8_:RESET_B rst_n:7 0.00123667
8 _7_:RESET_B rst_n:6 0.00171883
9 _6_:RESET_B rst_n:7 0.00296443
10 rst_n rst_n:1 0.00383947
*END

*D_NET xor_b 0.00352912
*CONN
*P xor_b I
*I path_xor:B I *D sky130_fd_sc_hd__xor2_1
*CAP
1 xor_b:1 0.00126424
2 xor_b:2 0.000940008
3 xor_b:3 0.000500318
*RES
1 xor_b:1 xor_b:2 0.012322
2 xor_b:2 xor_b:3 0.0045
3 xor_b:3 xor_b:4 0.00924915
4 path_xor:B xor_b:3 0.0144324
5 xor_b xor_b:1 0.0042502
*END

*D_NET xor_x 0.00444668
*CONN
*I path_nand:A I *D sky130_fd_sc_hd__nand3_4
*I path_xor:X O *D sky130_fd_sc_hd__xor2_1
*CAP
1 xor_x:2 0.000893333
2 xor_x:3 0.000594694
3 xor_x:4 0.000940008
4 xor_x:5 0.000940008
5 xor_x:6 0.000389998
*RES
1 xor_x:1 xor_x:2 0.00924915
2 xor_x:2 xor_x:3 0.00616101
3 xor_x:3 xor_x:4 0.0045
4 xor_x:4 xor_x:5 0.012322
5 xor_x:5 xor_x:6 0.0045
6 xor_x:6 xor_x:7 0.00924915
7 path_xor:X xor_x:6 0.0132895
8 path_nand:A xor_x:2 0.012343
*END

