// The three-state buffer onto ebufn_2, whose enable is active low; abc then folds the inverter.
`define CELL(name) `PREFIX``__``name

module \$_TBUF_ (input A, input E, output Y);
    `CELL(ebufn_2) _TECHMAP_REPLACE_ (.A(A), .TE_B(~E), .Z(Y));
endmodule
