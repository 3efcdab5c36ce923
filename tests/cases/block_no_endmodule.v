// block_no_endmodule.v : a mapped netlist cut off before endmodule
module mul8_reduction(pp, product);
  input [63:0] pp;
  output [15:0] product;
  INV_1 inv0 (
    .A(pp[0]),
    .Y(product[0])
  );
