* ----------------------------------------------------------------------------
* AOI21_X1.sp : AND-OR-invert gate, routing case
* ----------------------------------------------------------------------------
* Sizes from spec/sizing.toml. Each series stack is widened until its R_eff
* is at most INV_X1's.
.subckt AOI21_X1 A1 A2 B Y VDD VSS
XMN0 Y A1 n1 VSS sg13_hv_nmos w=0.51u l=0.45u ng=1 m=1
XMN1 n1 A2 VSS VSS sg13_hv_nmos w=0.51u l=0.45u ng=1 m=1
XMN2 Y B VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMP0 p1 A1 VDD VDD sg13_hv_pmos w=1.43u l=0.4u ng=2 m=1
XMP1 p1 A2 VDD VDD sg13_hv_pmos w=1.43u l=0.4u ng=2 m=1
XMP2 Y B p1 VDD sg13_hv_pmos w=1.43u l=0.4u ng=2 m=1
.ends AOI21_X1
