// mul2_wrong.v : a 2 by 2 reduction with ha1 fed from inv0 in place of ha0's carry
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
    half_adder ha1 (.a(inv2_y), .b(inv0_y), .sum(product[2]), .cout(ha1_c));
    half_adder ha2 (.a(inv2_y), .b(ha1_c), .sum(product[3]), .cout(ha2_c));
    inverter inv3 (.a(pp[0]), .y(inv3_y));
    inverter inv4 (.a(inv3_y), .y(product[0]));
endmodule

module full_adder (a, b, cin, sum, cout);
    input  a, b, cin;
    output sum, cout;
    assign sum = a ^ b ^ cin;
    assign cout = (a & b) | (a & cin) | (b & cin);
endmodule

module half_adder (a, b, sum, cout);
    input  a, b;
    output sum, cout;
    assign sum = a ^ b;
    assign cout = a & b;
endmodule

module inverter (a, y);
    input  a;
    output y;
    assign y = ~a;
endmodule

