// A three-state buffer for the proof: the floating output reads as FLOAT, run once with 0 and once with 1,
// so that the two proofs together cover the enable as well as the data.
module \$tribuf (A, EN, Y);
    parameter WIDTH = 1;
    input [WIDTH-1:0] A;
    input EN;
    output [WIDTH-1:0] Y;
    assign Y = EN ? A : {WIDTH{`FLOAT}};
endmodule
