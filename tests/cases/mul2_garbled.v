// mul2_garbled.v : a 2 by 2 reduction cut off inside an instance
module mul2_reduction (pp, product);
    input  [3:0] pp;
    output [3:0] product;

    wire ha0_c;
    wire ha1_c;
    wire ha2_c;
    wire inv0_y;
    wire inv1_y;
    wire inv2_y;
    wire inv3_y;

    inverter inv0 (.a(pp[1]), .y(inv0_y));
    inverter inv1 (.a(pp[2]), .y(inv1_y));
    half_adder ha0 (.a(inv0_y), .b(inv1_y), .sum(product[1]), .cout(ha0_c));
    inverter inv2 (.a(pp[3]), .y(inv2_y));
