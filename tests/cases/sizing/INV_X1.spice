* ----------------------------------------------------------------------------
* INV_X1.spice : inverter with every wiring pair, extract form
* ----------------------------------------------------------------------------
.subckt INV_X1 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos ad=0.476p pd=3.48u as=0.476p ps=3.48u w=1.4u l=0.4u
Cw0 A VDD 3.3e-16
Cw1 A VSS 4.5e-16
Cw2 A Y 6.8e-16
Cw3 VDD VSS 2.9e-16
Cw4 VDD Y 3.8e-16
Cw5 VSS Y 3.6e-16
.ends INV_X1
