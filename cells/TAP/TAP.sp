* ----------------------------------------------------------------------------
* TAP.sp : substrate and well tie under the rails
* ----------------------------------------------------------------------------
* The ptap1 and ntap1 diffusions are wires to VSS and VDD, so the cell
* holds no device.
.subckt TAP VDD VSS
.ends TAP
