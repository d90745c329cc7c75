# ----------------------------------------------------------------------------
# cell.toml : MUX2_X1 function, pins and drive
# ----------------------------------------------------------------------------
[cell]
name     = "MUX2_X1"
kind     = "logic"
function = "Y = S ? A1 : A0"
pins     = ["A0", "A1", "S", "Y", "VDD", "VSS"]
inputs   = ["A0", "A1", "S"]
outputs  = ["Y"]
drive    = 1
kit_cell = "sg13g2_mux2_1"
