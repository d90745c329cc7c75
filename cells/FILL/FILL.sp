* ----------------------------------------------------------------------------
* FILL.sp : one-site filler carrying the template bands
* ----------------------------------------------------------------------------
.subckt FILL VDD VSS
.ends FILL
