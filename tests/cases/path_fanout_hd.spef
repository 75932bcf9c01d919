*SPEF "ieee 1481-1999"
*DESIGN "fanout_path"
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
aoi_a1 I
aoi_a2 I
clk I
data I
enable_n I
mux_a1 I
mux_s I
nand_a I
nand_b I
out O
rst_n I
xor_a I

*D_NET _0_ 0.00232965
*CONN
*I _4_:X O *D sky130_fd_sc_hd__xor2_1
*I _7_:D I *D sky130_fd_sc_hd__dfrtp_1
*CAP
1 _0_:2 0.000874803
2 _0_:3 0.000884715
*RES
1 _0_:1 _0_:2 0.00924915
2 _0_:2 _0_:3 0.00616101
3 _0_:3 _0_:4 0.00924915
4 _7_:D _0_:2 0.0121511
5 _4_:X _0_:3 0.0122538
*END

*D_NET _1_ 0.00374226
*CONN
*I _2_:X O *D sky130_fd_sc_hd__xor2_1
*I _3_:B I *D sky130_fd_sc_hd__xor2_1
*CAP
1 _1_:2 0.00165006
2 _1_:3 0.00141046
*RES
1 _1_:1 _1_:2 0.00924915
2 _1_:2 _1_:3 0.012322
3 _1_:3 _1_:4 0.00924915
4 _3_:B _1_:2 0.0140217
5 _2_:X _1_:3 0.0115394
*END

*D_NET aoi_a1 0.00148818
*CONN
*P aoi_a1 I
*I path_aoi:A1 I *D sky130_fd_sc_hd__a21oi_2
*CAP
1 aoi_a1:2 0.000340441
2 aoi_a1:5 0.000403649
*RES
1 aoi_a1:1 aoi_a1:2 0.00924915
2 aoi_a1:2 aoi_a1:3 0.0045
3 aoi_a1:3 aoi_a1:4 0.00336879
4 aoi_a1:4 aoi_a1:5 0.000376635
5 path_aoi:A1 aoi_a1:2 0.0127761
6 aoi_a1 aoi_a1:5 0.00123065
*END

*D_NET aoi_a2 0.00267155
*CONN
*P aoi_a2 I
*I path_aoi:A2 I *D sky130_fd_sc_hd__a21oi_2
*CAP
1 aoi_a2:1 0.000470004
2 aoi_a2:2 0.000450345
3 aoi_a2:3 0.000470004
4 aoi_a2:4 0.000415424
*RES
1 aoi_a2:1 aoi_a2:2 0.00336879
2 aoi_a2:3 aoi_a2:1 0.00616101
3 aoi_a2:3 aoi_a2:4 0.0045
4 aoi_a2:4 aoi_a2:5 0.00924915
5 path_aoi:A2 aoi_a2:4 0.0135529
6 aoi_a2 aoi_a2:2 0.000656573
*END

*D_NET aoi_y 0.000973057
*CONN
*I path_aoi:Y O *D sky130_fd_sc_hd__a21oi_2
*I path_bus:A I *D sky130_fd_sc_hd__ebufn_2
*CAP
1 aoi_y:2 0.000486528
*RES
1 aoi_y:1 aoi_y:2 0.00924915
2 path_bus:A aoi_y:2 0.0109144
3 path_aoi:Y aoi_y:2 0.0126243
*END

*D_NET bus 0.00530683
*CONN
*I _4_:B I *D sky130_fd_sc_hd__xor2_1
*I path_bus:Z O *D sky130_fd_sc_hd__ebufn_2
*I path_xor:B I *D sky130_fd_sc_hd__xor2_1
*CAP
1 bus:2 0.00105278
2 bus:3 0.000594694
3 bus:4 0.000470004
4 bus:5 0.000940008
5 bus:6 0.000318894
6 bus:8 0.000470004
7 bus:9 0.000341733
*RES
1 bus:1 bus:2 0.00924915
2 bus:2 bus:3 0.00616101
3 bus:3 bus:4 0.0045
4 bus:4 bus:5 0.00616101
5 bus:5 bus:6 0.0045
6 bus:6 bus:7 0.00924915
7 bus:5 bus:8 0.00616101
8 bus:8 bus:9 0.0045
9 bus:9 bus:10 0.00924915
10 path_xor:B bus:2 0.0139949
11 path_bus:Z bus:6 0.0125529
12 _4_:B bus:9 0.0127895
*END

*D_NET capture 0.000343888
*CONN
*I _2_:A I *D sky130_fd_sc_hd__xor2_1
*I _6_:Q O *D sky130_fd_sc_hd__dfrtp_1
*CAP
1 capture:2 0.000171944
*RES
1 capture:1 capture:2 0.00924915
2 _6_:Q capture:2 0.00994561
3 _2_:A capture:2 0.010334
*END

*D_NET clk 0.00586825
*CONN
*P clk I
*I _5_:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I _6_:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I _7_:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I _8_:CLK I *D sky130_fd_sc_hd__dfrtp_1
*CAP
1 clk:1 0.00117907
2 clk:2 0.000741619
3 clk:3 0.000470004
4 clk:4 0.000984692
5 clk:6 0.000470004
6 clk:7 0.000300363
*RES
1 clk:1 clk:2 0.00108123
2 clk:2 clk:3 0.00336879
3 clk:3 clk:4 0.0045
4 clk:4 clk:5 0.00924915
5 clk:6 clk:3 0.00616101
6 clk:6 clk:7 0.0045
7 clk:7 clk:8 0.00924915
8 _8_:CLK clk:4 0.0135931
9 _7_:CLK clk:4 0.0132984
10 _6_:CLK clk:4 0.0110573
11 _5_:CLK clk:7 0.0123609
12 clk clk:1 0.000637769
*END

*D_NET data 0.00237886
*CONN
*P data I
*I _5_:D I *D sky130_fd_sc_hd__dfrtp_1
*CAP
1 data:1 0.000594694
2 data:3 0.000439597
3 data:4 0.000749831
*RES
1 data:1 data:2 0.0045
2 data:2 data:3 0.00336879
3 data:1 data:4 0.00616101
4 data:4 data:5 0.00924915
5 _5_:D data:4 0.0108564
6 data data:3 0.000640903
*END

*D_NET enable_n 0.0024176
*CONN
*P enable_n I
*I path_bus:TE_B I *D sky130_fd_sc_hd__ebufn_2
*CAP
1 enable_n:1 0.000594694
2 enable_n:3 0.000448196
3 enable_n:4 0.000760605
*RES
1 enable_n:1 enable_n:2 0.0045
2 enable_n:2 enable_n:3 0.00336879
3 enable_n:1 enable_n:4 0.00616101
4 enable_n:4 enable_n:5 0.00924915
5 path_bus:TE_B enable_n:4 0.010968
6 enable_n enable_n:3 0.000653439
*END

*D_NET launch 0.00203833
*CONN
*I _5_:Q O *D sky130_fd_sc_hd__dfrtp_1
*I path_aoi:B1 I *D sky130_fd_sc_hd__a21oi_2
*CAP
1 launch:2 0.000940737
2 launch:3 0.000673124
*RES
1 launch:1 launch:2 0.00924915
2 launch:2 launch:3 0.00616101
3 launch:3 launch:4 0.00924915
4 path_aoi:B1 launch:2 0.0128341
5 _5_:Q launch:3 0.0100617
*END

*D_NET mirror 0.00384138
*CONN
*I _3_:A I *D sky130_fd_sc_hd__xor2_1
*I _8_:Q O *D sky130_fd_sc_hd__dfrtp_1
*CAP
1 mirror:2 0.00159059
2 mirror:3 0.00151949
*RES
1 mirror:1 mirror:2 0.00924915
2 mirror:2 mirror:3 0.012322
3 mirror:3 mirror:4 0.00924915
4 _8_:Q mirror:3 0.012669
5 _3_:A mirror:2 0.0134056
*END

*D_NET mux_a1 0.00332372
*CONN
*P mux_a1 I
*I path_mux:A1 I *D sky130_fd_sc_hd__mux2_1
*CAP
1 mux_a1:1 0.000594694
2 mux_a1:3 0.000753442
3 mux_a1:4 0.000908416
*RES
1 mux_a1:1 mux_a1:2 0.0045
2 mux_a1:2 mux_a1:3 0.00336879
3 mux_a1:1 mux_a1:4 0.00616101
4 mux_a1:4 mux_a1:5 0.00924915
5 path_mux:A1 mux_a1:4 0.0124993
6 mux_a1 mux_a1:3 0.00109847
*END

*D_NET mux_s 0.00281848
*CONN
*P mux_s I
*I path_mux:S I *D sky130_fd_sc_hd__mux2_1
*CAP
1 mux_s:1 0.000594694
2 mux_s:3 0.000607268
3 mux_s:4 0.000801975
*RES
1 mux_s:1 mux_s:2 0.0045
2 mux_s:2 mux_s:3 0.00336879
3 mux_s:1 mux_s:4 0.00616101
4 mux_s:4 mux_s:5 0.00924915
5 path_mux:S mux_s:4 0.0113966
6 mux_s mux_s:3 0.000885355
*END

*D_NET mux_x 0.00151488
*CONN
*I _6_:D I *D sky130_fd_sc_hd__dfrtp_1
*I path_mux:X O *D sky130_fd_sc_hd__mux2_1
*CAP
1 mux_x:2 0.000203833
2 mux_x:3 0.000470004
3 mux_x:4 0.000470004
4 mux_x:5 8.36019e-05
*RES
1 mux_x:1 mux_x:2 0.00924915
2 mux_x:2 mux_x:3 0.0045
3 mux_x:4 mux_x:3 0.00616101
4 mux_x:4 mux_x:5 0.0045
5 mux_x:5 mux_x:6 0.00924915
6 path_mux:X mux_x:2 0.0113609
7 _6_:D mux_x:5 0.0101153
*END

*D_NET nand_a 0.00626323
*CONN
*P nand_a I
*I path_nand:A I *D sky130_fd_sc_hd__nand3_4
*CAP
1 nand_a:1 0.00222593
2 nand_a:2 0.00148324
3 nand_a:3 0.000470004
4 nand_a:4 0.000470004
5 nand_a:5 0.000435678
*RES
1 nand_a:1 nand_a:2 0.00216246
2 nand_a:2 nand_a:3 0.00336879
3 nand_a:3 nand_a:4 0.00616101
4 nand_a:4 nand_a:5 0.0045
5 nand_a:5 nand_a:6 0.00924915
6 path_nand:A nand_a:5 0.0137628
7 nand_a nand_a:1 0.0010828
*END

*D_NET nand_b 0.00404125
*CONN
*P nand_b I
*I path_nand:B I *D sky130_fd_sc_hd__nand3_4
*CAP
1 nand_b:1 0.00132524
2 nand_b:2 0.000741619
3 nand_b:3 0.000470004
4 nand_b:4 0.000470004
5 nand_b:5 0.00022538
*RES
1 nand_b:1 nand_b:2 0.00108123
2 nand_b:2 nand_b:3 0.00336879
3 nand_b:3 nand_b:4 0.00616101
4 nand_b:4 nand_b:5 0.0045
5 nand_b:5 nand_b:6 0.00924915
6 path_nand:B nand_b:5 0.0115841
7 nand_b nand_b:1 0.000850881
*END

*D_NET nand_y 0.00152293
*CONN
*I path_mux:A0 I *D sky130_fd_sc_hd__mux2_1
*I path_nand:Y O *D sky130_fd_sc_hd__nand3_4
*CAP
1 nand_y:2 0.000761467
*RES
1 nand_y:1 nand_y:2 0.00924915
2 path_nand:Y nand_y:2 0.0141065
3 path_mux:A0 nand_y:2 0.0122805
*END

*D_NET out 0.00324172
*CONN
*P out O
*I _3_:X O *D sky130_fd_sc_hd__xor2_1
*CAP
1 out:1 0.000594694
2 out:3 0.00059652
3 out:4 0.00102434
*RES
1 out:1 out:2 0.0045
2 out:2 out:3 0.00336879
3 out:1 out:4 0.00616101
4 out:4 out:5 0.00924915
5 _3_:X out:4 0.0137003
6 out out:3 0.000869685
*END

*D_NET parity 0.000650716
*CONN
*I _2_:B I *D sky130_fd_sc_hd__xor2_1
*I _7_:Q O *D sky130_fd_sc_hd__dfrtp_1
*CAP
1 parity:2 0.000325358
*RES
1 parity:1 parity:2 0.00924915
2 _7_:Q parity:2 0.0108921
3 _2_:B parity:2 0.0109769
*END

*D_NET rst_n 0.00751791
*CONN
*P rst_n I
*I _5_:RESET_B I *D sky130_fd_sc_hd__dfrtp_1
*I _6_:RESET_B I *D sky130_fd_sc_hd__dfrtp_1
*I _7_:RESET_B I *D sky130_fd_sc_hd__dfrtp_1
*I _8_:RESET_B I *D sky130_fd_sc_hd__dfrtp_1
*CAP
1 rst_n:1 0.00194433
2 rst_n:2 0.00148324
3 rst_n:3 0.000796622
4 rst_n:5 0.00129115
5 rst_n:7 0.00066686
*RES
1 rst_n:1 rst_n:2 0.00216246
2 rst_n:2 rst_n:3 0.00336879
3 rst_n:3 rst_n:4 0.0045
4 rst_n:5 rst_n:3 0.00616101
5 rst_n:5 rst_n:6 0.0045
6 rst_n:7 rst_n:5 0.00616101
7 rst_n:7 rst_n:8 0.0045
8 _8_:RESET_B rst_n:3 0.00878146
9 _7_:RESET_B rst_n:5 0.00747782
10 _6_:RESET_B rst_n:5 0.00612508
11 _5_:RESET_B rst_n:7 0.00708048
12 rst_n rst_n:1 0.000672243
*END

*D_NET xor_a 0.0041102
*CONN
*P xor_a I
*I path_xor:A I *D sky130_fd_sc_hd__xor2_1
*CAP
1 xor_a:1 0.000470004
2 xor_a:2 0.00059437
3 xor_a:3 0.000470004
4 xor_a:4 0.000594694
5 xor_a:5 0.000990725
*RES
1 xor_a:1 xor_a:2 0.00336879
2 xor_a:3 xor_a:1 0.00616101
3 xor_a:3 xor_a:4 0.0045
4 xor_a:4 xor_a:5 0.00616101
5 xor_a:5 xor_a:6 0.00924915
6 path_xor:A xor_a:5 0.013352
7 xor_a xor_a:2 0.000866551
*END

*D_NET xor_x 0.00631665
*CONN
*I _4_:A I *D sky130_fd_sc_hd__xor2_1
*I _8_:D I *D sky130_fd_sc_hd__dfrtp_1
*I path_nand:C I *D sky130_fd_sc_hd__nand3_4
*I path_xor:X O *D sky130_fd_sc_hd__xor2_1
*CAP
1 xor_x:2 0.00089635
2 xor_x:3 0.00141001
3 xor_x:4 0.000470004
4 xor_x:5 0.000163325
5 xor_x:8 0.000406374
6 xor_x:9 0.000940008
7 xor_x:10 0.000876958
*RES
1 xor_x:1 xor_x:2 0.00924915
2 xor_x:2 xor_x:3 0.0045
3 xor_x:3 xor_x:4 0.00616101
4 xor_x:4 xor_x:5 0.0045
5 xor_x:5 xor_x:6 0.00924915
6 xor_x:7 xor_x:8 0.00924915
7 xor_x:8 xor_x:9 0.0045
8 xor_x:9 xor_x:3 0.012322
9 xor_x:2 xor_x:10 0.00616101
10 xor_x:10 xor_x:11 0.00924915
11 path_xor:X xor_x:8 0.0134592
12 path_nand:C xor_x:5 0.0109412
13 _8_:D xor_x:2 0.0123743
14 _4_:A xor_x:10 0.0121734
*END

