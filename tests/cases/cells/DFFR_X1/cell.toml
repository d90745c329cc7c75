# ----------------------------------------------------------------------------
# cell.toml : DFFR_X1 function, pins and drive
# ----------------------------------------------------------------------------
[cell]
name     = "DFFR_X1"
kind     = "logic"
function = "Q = D at the rising edge of CLK, Q = 0 while RN = 0"
pins     = ["CLK", "D", "RN", "Q", "VDD", "VSS"]
inputs   = ["CLK", "D", "RN"]
outputs  = ["Q"]
drive    = 1
kit_cell = "sg13g2_dfrbp_1"
