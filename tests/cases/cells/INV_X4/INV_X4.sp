* ----------------------------------------------------------------------------
* INV_X4.sp : inverter of four times INV_X1's drive, routing case
* ----------------------------------------------------------------------------
.subckt INV_X4 A Y VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=1.32u l=0.45u ng=3 m=1
XMP0 Y A VDD VDD sg13_hv_pmos w=3.075u l=0.4u ng=3 m=1
.ends INV_X4
