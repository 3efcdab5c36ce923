// block_foreign_master.v : a mapped netlist holding a master outside the library
module mul8_reduction(pp, product);
  input [63:0] pp;
  output [15:0] product;
  wire n1;
  INV_1 inv0 (
    .A(pp[0]),
    .Y(n1)
  );
  AND2_1 and0 (.A(pp[1]), .B(n1),
    .X(product[0]));
endmodule
