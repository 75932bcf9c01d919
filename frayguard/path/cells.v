// Functions of the six cells, from the cell table of the design, for the reference side of the proof.
`define CELL(name) `PREFIX``__``name

module `CELL(a21oi_2) (input A1, input A2, input B1, output Y);
    assign Y = !((A1 & A2) | B1);
endmodule

module `CELL(mux2_1) (input A0, input A1, input S, output X);
    assign X = S ? A1 : A0;
endmodule

module `CELL(xor2_1) (input A, input B, output X);
    assign X = A ^ B;
endmodule

module `CELL(nand3_4) (input A, input B, input C, output Y);
    assign Y = !(A & B & C);
endmodule

module `CELL(ebufn_2) (input A, input TE_B, output Z);
    assign Z = TE_B ? 1'bz : A;
endmodule

module `CELL(dfrtp_1) (input CLK, input D, input RESET_B, output reg Q);
    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B)
            Q <= 1'b0;
        else
            Q <= D;
endmodule
