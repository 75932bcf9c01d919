// A registered path through a21oi_2 B1, an ebufn_2 on an internal net, xor2_1 B, nand3_4 C and mux2_1 A0, with a fanout of three.
`define CELL(name) `PREFIX``__``name

module fanout_path (
    input  wire clk,
    input  wire rst_n,
    input  wire data,
    input  wire aoi_a1,       // held high on the timed path
    input  wire aoi_a2,       // held low
    input  wire enable_n,     // held low
    input  wire xor_a,        // held high, so that B takes the negative sense
    input  wire nand_a,       // held high
    input  wire nand_b,       // held high
    input  wire mux_a1,       // held high
    input  wire mux_s,        // held low
    output wire out
);

    reg launch, capture, parity, mirror;
    wire aoi_y, bus, xor_x, nand_y, mux_x;

    // TIMED PATH
    `CELL(a21oi_2) path_aoi (.A1(aoi_a1), .A2(aoi_a2), .B1(launch), .Y(aoi_y));
    `CELL(ebufn_2) path_bus (.A(aoi_y), .TE_B(enable_n), .Z(bus));
    `CELL(xor2_1) path_xor (.A(xor_a), .B(bus), .X(xor_x));
    `CELL(nand3_4) path_nand (.A(nand_a), .B(nand_b), .C(xor_x), .Y(nand_y));
    `CELL(mux2_1) path_mux (.A0(nand_y), .A1(mux_a1), .S(mux_s), .X(mux_x));

    // REGISTERS
    // xor_x and bus move together, so parity's D only pulses: its path is never timed
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            launch  <= 1'b0;
            capture <= 1'b0;
            parity  <= 1'b0;
            mirror  <= 1'b0;
        end else begin
            launch  <= data;
            capture <= mux_x;
            parity  <= xor_x ^ bus;
            mirror  <= xor_x;
        end

    // OUTPUT
    assign out = capture ^ parity ^ mirror;

endmodule
