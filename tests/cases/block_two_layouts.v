// block_two_layouts.v : instances written one connection a line and several a line
module mul8_reduction(pp, product);
  input [63:0] pp;
  output [15:0] product;
  wire n1, n2;
  INV_1 inv0 (
    .A(pp[0]),
    .Y(n1)
  );
 HA_1 ha0 (.A(n1),
    .B(pp[1]),
    .COUT(n2),
    .SUM(product[0]));
 FA_1 \fa0  (.A(n2), .B(pp[2]), .CIN(pp[3]), .COUT(product[2]), .SUM(product[1]));
endmodule
