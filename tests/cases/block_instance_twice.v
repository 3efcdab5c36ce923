// block_instance_twice.v : a mapped netlist naming one instance twice
module mul8_reduction(pp, product);
  input [63:0] pp;
  output [15:0] product;
  wire n1;
  INV_1 inv0 (
    .A(pp[0]),
    .Y(n1)
  );
  INV_4 inv0 (
    .A(n1),
    .Y(product[0])
  );
endmodule
