// the gates of abc -g NAND onto the library's inverter and two-input NAND
module \$$_NOT_ (input A, output Y);
  ${inv_cell} _TECHMAP_REPLACE_ (.${inv_a}(A), .${inv_y}(Y));
endmodule

module \$$_NAND_ (input A, input B, output Y);
  ${nand_cell} _TECHMAP_REPLACE_ (.${nand_a}(A), .${nand_b}(B), .${nand_y}(Y));
endmodule
