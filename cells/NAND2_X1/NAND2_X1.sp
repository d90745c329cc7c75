* ----------------------------------------------------------------------------
* NAND2_X1.sp : two-input NAND, schematic for LVS and simulation
* ----------------------------------------------------------------------------
* Sizes from spec/sizing.toml. The series nmos are widened together until
* their R_eff is at most INV_X1's.
.subckt NAND2_X1 A B Y VDD VSS
XMN0 Y A n1 VSS sg13_hv_nmos w=0.51u l=0.45u ng=1 m=1
XMN1 n1 B VSS VSS sg13_hv_nmos w=0.51u l=0.45u ng=1 m=1
XMP0 Y A VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
XMP1 Y B VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
.ends NAND2_X1
