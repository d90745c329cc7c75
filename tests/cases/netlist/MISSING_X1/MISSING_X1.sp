* ----------------------------------------------------------------------------
* MISSING_X1.sp : no VDD port although cell.toml lists it
* ----------------------------------------------------------------------------
.subckt MISSING_X1 A Y VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
.ends MISSING_X1
