// ------------------------------------------------------------------
//  cells_map.v : generic reduction modules onto the library's cells
// ------------------------------------------------------------------

module full_adder (a, b, cin, sum, cout);
    input  a, b, cin;
    output sum, cout;
    FA_1 _TECHMAP_REPLACE_ (.A(a), .B(b), .CIN(cin), .COUT(cout), .SUM(sum));
endmodule

module full_adder_chain (a, b, cin, sum, cout);
    input  a, b, cin;
    output sum, cout;
    FA_2 _TECHMAP_REPLACE_ (.A(a), .B(b), .CIN(cin), .COUT(cout), .SUM(sum));
endmodule

module full_adder_port (a, b, cin, sum, cout);
    input  a, b, cin;
    output sum, cout;
    FA_4 _TECHMAP_REPLACE_ (.A(a), .B(b), .CIN(cin), .COUT(cout), .SUM(sum));
endmodule

module half_adder (a, b, sum, cout);
    input  a, b;
    output sum, cout;
    HA_1 _TECHMAP_REPLACE_ (.A(a), .B(b), .COUT(cout), .SUM(sum));
endmodule

module inverter (a, y);
    input  a;
    output y;
    INV_1 _TECHMAP_REPLACE_ (.A(a), .Y(y));
endmodule

module inverter_port (a, y);
    input  a;
    output y;
    INV_4 _TECHMAP_REPLACE_ (.A(a), .Y(y));
endmodule

module buffer (a, y);
    input  a;
    output y;
    BUF_2 _TECHMAP_REPLACE_ (.A(a), .X(y));
endmodule

module tie (one);
    output one;
    TIE _TECHMAP_REPLACE_ (.HI(one), .LO());
endmodule
