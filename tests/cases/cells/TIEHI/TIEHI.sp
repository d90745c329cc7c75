* ----------------------------------------------------------------------------
* TIEHI.sp : constant one, routing case
* ----------------------------------------------------------------------------
* No gate is tied to a rail. A diode-connected nmos holds n1 near VSS, and
* two inverting stages give a full-swing output.
.subckt TIEHI Y VDD VSS
XMN0 n1 n1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMN1 n3 n2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMP0 n2 n1 VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
XMP1 Y n3 VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
.ends TIEHI
