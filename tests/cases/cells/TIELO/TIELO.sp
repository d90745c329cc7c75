* ----------------------------------------------------------------------------
* TIELO.sp : constant zero, routing case
* ----------------------------------------------------------------------------
* No gate is tied to a rail. A diode-connected pmos holds n2 high, and two
* inverting stages restore a full-swing output.
.subckt TIELO Y VDD VSS
XMN0 n3 n2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMN1 Y n1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMP0 n2 n2 VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
XMP1 n1 n3 VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
.ends TIELO
