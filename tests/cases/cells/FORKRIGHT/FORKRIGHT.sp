* ----------------------------------------------------------------------------
* FORKRIGHT.sp : output on two columns, the longer branch on the right
* ----------------------------------------------------------------------------
.subckt FORKRIGHT A B Y VDD VSS
XMN0 Y B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP1 Y A VDD VDD sg13_hv_pmos w=1.4u l=0.4u ng=1 m=1
.ends FORKRIGHT
