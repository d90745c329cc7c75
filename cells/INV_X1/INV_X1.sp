* ----------------------------------------------------------------------------
* INV_X1.sp : inverter, schematic for LVS and simulation
* ----------------------------------------------------------------------------
.subckt INV_X1 A Y VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMP0 Y A VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
.ends INV_X1
