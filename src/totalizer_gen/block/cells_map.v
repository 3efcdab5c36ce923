// ------------------------------------------------------------------
//  cells_map.v : generic adders and inverter onto the library's cells
// ------------------------------------------------------------------

module full_adder (a, b, cin, sum, cout);
    input  a, b, cin;
    output sum, cout;
    FA_1 _TECHMAP_REPLACE_ (.A(a), .B(b), .CIN(cin), .COUT(cout), .SUM(sum));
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
