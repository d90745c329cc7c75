* ----------------------------------------------------------------------------
* NAND2_X1.spice : two-input NAND in the form signoff extract writes
* ----------------------------------------------------------------------------
.subckt NAND2_X1 A B Y VDD VSS
X0 Y A n1 VSS sg13_hv_nmos ad=0.153p pd=1.11u as=0.204p ps=1.88u w=0.6u l=0.45u
X1 n1 B VSS VSS sg13_hv_nmos ad=0.153p pd=1.11u as=0.204p ps=1.88u w=0.6u l=0.45u
X2 VDD B Y VDD sg13_hv_pmos ad=0.476p pd=3.48u as=0.476p ps=3.48u w=1.4u l=0.4u
X3 Y A VDD VDD sg13_hv_pmos ad=0.476p pd=3.48u as=0.476p ps=3.48u w=1.4u l=0.4u
Cw0 A VSS 7.8e-16
Cw1 A Y 7.5e-16
Cw2 B VSS 8.5e-16
Cw3 VDD Y 1.1e-15
.ends NAND2_X1
