* ----------------------------------------------------------------------------
* RENAMED_X1.sp : schematic that keeps the folder's cell name
* ----------------------------------------------------------------------------
.subckt RENAMED_X1 A Y VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP0 Y A VDD VDD sg13_hv_pmos w=1.4u l=0.4u ng=1 m=1
.ends RENAMED_X1
