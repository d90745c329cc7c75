* ----------------------------------------------------------------------------
* NOR2_X1.sp : two-input NOR, schematic for LVS and simulation
* ----------------------------------------------------------------------------
* Sizes from spec/sizing.toml. The series pmos are widened together until
* their R_eff is at most INV_X1's.
.subckt NOR2_X1 A B Y VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMN1 Y B VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMP0 n1 A VDD VDD sg13_hv_pmos w=1.43u l=0.4u ng=2 m=1
XMP1 Y B n1 VDD sg13_hv_pmos w=1.43u l=0.4u ng=2 m=1
.ends NOR2_X1
