* ----------------------------------------------------------------------------
* commented.sp : comment lines inside a continued device line
* ----------------------------------------------------------------------------
.subckt INV_X1 A Y VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos
* sized as in the kit's inverter
+ w=0.6u l=0.45u ng=1 m=1
XMP0 Y A VDD VDD sg13_hv_pmos w=1.4u l=0.4u ng=1 m=1
.ends INV_X1
