module aged_pipeline (clk, rst_n, a, b, c, d, sel, q);
  input clk, rst_n, a, b, c, d, sel;
  output reg q;
  reg first, second, third;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first <= 1'b0;
      second <= 1'b0;
      third <= 1'b0;
      q <= 1'b0;
    end else begin
      first <= a ^ b;
      second <= sel ? first : c;
      third <= ~((second & d) | c);
      q <= ~(third & first & d);
    end
endmodule
