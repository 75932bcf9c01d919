// A registered path from launch to capture through a21oi_2, xor2_1, nand3_4 and mux2_1, read out through ebufn_2.
`define CELL(name) `PREFIX``__``name

module registered_path (
    input  wire clk,
    input  wire rst_n,
    input  wire data,
    input  wire aoi_a2,       // held high on the timed path
    input  wire aoi_b1,       // held low
    input  wire xor_b,        // held low
    input  wire nand_b,       // held high
    input  wire nand_c,       // held high
    input  wire mux_a0,       // held low
    input  wire mux_a1,       // held high
    input  wire enable_n,
    output wire out
);

    reg launch, capture, parity;
    wire aoi_y, xor_x, nand_y, mux_x;

    // TIMED PATH
    `CELL(a21oi_2) path_aoi (.A1(launch), .A2(aoi_a2), .B1(aoi_b1), .Y(aoi_y));
    `CELL(xor2_1) path_xor (.A(aoi_y), .B(xor_b), .X(xor_x));
    `CELL(nand3_4) path_nand (.A(xor_x), .B(nand_b), .C(nand_c), .Y(nand_y));
    `CELL(mux2_1) path_mux (.A0(mux_a0), .A1(mux_a1), .S(nand_y), .X(mux_x));

    // REGISTERS
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            launch  <= 1'b0;
            capture <= 1'b0;
            parity  <= 1'b0;
        end else begin
            launch  <= data;
            capture <= mux_x;
            parity  <= ~(capture & launch) ^ parity;
        end

    // OUTPUT
    assign out = enable_n ? 1'bz : capture ^ parity;

endmodule
