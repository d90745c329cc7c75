* ----------------------------------------------------------------------------
* BUF_X2.sp : buffer of twice INV_X1's drive, routing case
* ----------------------------------------------------------------------------
.subckt BUF_X2 A Y VDD VSS
XMN0 n1 A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMN1 Y n1 VSS VSS sg13_hv_nmos w=0.63u l=0.45u ng=2 m=1
XMP0 n1 A VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
XMP1 Y n1 VDD VDD sg13_hv_pmos w=1.58u l=0.4u ng=2 m=1
.ends BUF_X2
