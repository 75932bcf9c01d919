// Yosys gates onto the six cells; an inverter and a two-input NAND are nand3_4 with the spare inputs high.
`define CELL(name) `PREFIX``__``name

module \$_NOT_ (input A, output Y);
    `CELL(nand3_4) _TECHMAP_REPLACE_ (.A(A), .B(1'b1), .C(1'b1), .Y(Y));
endmodule

module \$_NAND_ (input A, input B, output Y);
    `CELL(nand3_4) _TECHMAP_REPLACE_ (.A(A), .B(B), .C(1'b1), .Y(Y));
endmodule

module \$_AOI3_ (input A, input B, input C, output Y);
    `CELL(a21oi_2) _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(C), .Y(Y));
endmodule

module \$_XOR_ (input A, input B, output Y);
    `CELL(xor2_1) _TECHMAP_REPLACE_ (.A(A), .B(B), .X(Y));
endmodule

module \$_MUX_ (input A, input B, input S, output Y);
    `CELL(mux2_1) _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));
endmodule
