* ----------------------------------------------------------------------------
* DFFR_X1.sp : rising-edge D flip-flop with reset, routing case
* ----------------------------------------------------------------------------
* Master: transmission gate from D, NAND with RN, clocked inverter as the
* keeper. Slave: transmission gate from the master, inverter, clocked NAND
* with RN as the keeper. RN low forces m2 and s1 high and Q low in either
* clock phase. Sizes from spec/sizing.toml. The keepers are off while their
* latch is written, and each stack is sized to INV_X1's R_eff like the rest.
.subckt DFFR_X1 CLK D RN Q VDD VSS
XMN0 cn CLK VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMN1 cp cn VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMN2 m1 cn D VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMN3 m1 cp a1 VSS sg13_hv_nmos w=0.51u l=0.45u ng=1 m=1
XMN4 a1 m2 VSS VSS sg13_hv_nmos w=0.51u l=0.45u ng=1 m=1
XMN5 m2 m1 c1 VSS sg13_hv_nmos w=0.51u l=0.45u ng=1 m=1
XMN6 c1 RN VSS VSS sg13_hv_nmos w=0.51u l=0.45u ng=1 m=1
XMN7 s1 cp m2 VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMN8 s1 cn b1 VSS sg13_hv_nmos w=0.63u l=0.45u ng=2 m=1
XMN9 b1 s2 b2 VSS sg13_hv_nmos w=0.63u l=0.45u ng=2 m=1
XMN10 b2 RN VSS VSS sg13_hv_nmos w=0.63u l=0.45u ng=2 m=1
XMN11 s2 s1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMN12 Q s1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMP0 cn CLK VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
XMP1 cp cn VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
XMP2 m1 cn a2 VDD sg13_hv_pmos w=1.43u l=0.4u ng=2 m=1
XMP3 m1 cp D VDD sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
XMP4 a2 m2 VDD VDD sg13_hv_pmos w=1.43u l=0.4u ng=2 m=1
XMP5 m2 m1 VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
XMP6 m2 RN VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
XMP7 s1 cp b3 VDD sg13_hv_pmos w=1.43u l=0.4u ng=2 m=1
XMP8 s1 cn m2 VDD sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
XMP9 b3 s2 VDD VDD sg13_hv_pmos w=1.43u l=0.4u ng=2 m=1
XMP10 b3 RN VDD VDD sg13_hv_pmos w=1.43u l=0.4u ng=2 m=1
XMP11 s2 s1 VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
XMP12 Q s1 VDD VDD sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
.ends DFFR_X1
