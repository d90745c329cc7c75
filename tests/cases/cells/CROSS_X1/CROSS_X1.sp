* ----------------------------------------------------------------------------
* CROSS_X1.sp : two nets whose trunks overlap, so two tracks
* ----------------------------------------------------------------------------
.subckt CROSS_X1 A B Y Z VDD VSS
XMN0 n1 A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP0 n1 A VDD VDD sg13_hv_pmos w=1.4u l=0.4u ng=1 m=1
XMN1 n2 B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP1 n2 B VDD VDD sg13_hv_pmos w=1.4u l=0.4u ng=1 m=1
XMN2 Y n1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP2 Y n1 VDD VDD sg13_hv_pmos w=1.4u l=0.4u ng=1 m=1
XMN3 Z n2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP3 Z n2 VDD VDD sg13_hv_pmos w=1.4u l=0.4u ng=1 m=1
.ends CROSS_X1
