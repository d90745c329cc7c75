* ----------------------------------------------------------------------------
* INV_X1.sp : inverter at Wn 0.6 um and Wp 1.4 um, hand comparison case
* ----------------------------------------------------------------------------
* The sizes of the extracted INV_X1 in test_hand.py, which predate the
* sizing study.
.subckt INV_X1 A Y VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP0 Y A VDD VDD sg13_hv_pmos w=1.4u l=0.4u ng=1 m=1
.ends INV_X1
