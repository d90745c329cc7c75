* ----------------------------------------------------------------------------
* MUX2_X1.sp : two-input multiplexer, routing case
* ----------------------------------------------------------------------------
* Y = S ? A1 : A0, built as an inverter on S, an AOI22 and an output
* inverter, so every input drives gates only. Sizes from spec/sizing.toml,
* each series stack widened until its R_eff is at most INV_X1's.
.subckt MUX2_X1 A0 A1 S Y VDD VSS
XMN0 t A1 n1 VSS sg13_hv_nmos w=0.51u l=0.45u ng=1 m=1
XMN1 n1 S VSS VSS sg13_hv_nmos w=0.51u l=0.45u ng=1 m=1
XMN2 sb S VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMN3 n2 sb VSS VSS sg13_hv_nmos w=0.51u l=0.45u ng=1 m=1
XMN4 t A0 n2 VSS sg13_hv_nmos w=0.51u l=0.45u ng=1 m=1
XMN5 Y t VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMP0 p1 A1 VDD VDD sg13_hv_pmos w=1.43u l=0.4u ng=2 m=1
XMP1 p1 S VDD VDD sg13_hv_pmos w=1.43u l=0.4u ng=2 m=1
XMP2 sb S VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
XMP3 t sb p1 VDD sg13_hv_pmos w=1.43u l=0.4u ng=2 m=1
XMP4 t A0 p1 VDD sg13_hv_pmos w=1.43u l=0.4u ng=2 m=1
XMP5 Y t VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
.ends MUX2_X1
