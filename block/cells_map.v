// ----------------------------------------------------------------------------
// cells_map.v : Yosys gates onto the Atvorn logic cells
// ----------------------------------------------------------------------------
module \$_NOT_ (input A, output Y);
    INV_X1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

module \$_NAND_ (input A, input B, output Y);
    NAND2_X1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_NOR_ (input A, input B, output Y);
    NOR2_X1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule
