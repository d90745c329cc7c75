* ----------------------------------------------------------------------------
* continued.sp : continuation lines, inline comments and scaled lengths
* ----------------------------------------------------------------------------
.subckt INV_X1 A Y
+ VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos $ pull-down
+ w=600n l=0.45u
XMP0 Y A VDD VDD sg13_hv_pmos W=1.4U L=4e-1u ng=1 m=1
.ends INV_X1
