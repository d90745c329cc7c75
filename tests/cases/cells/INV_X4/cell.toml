# ----------------------------------------------------------------------------
# cell.toml : INV_X4 function, pins and drive
# ----------------------------------------------------------------------------
[cell]
name     = "INV_X4"
kind     = "logic"
function = "Y = !A"
pins     = ["A", "Y", "VDD", "VSS"]
inputs   = ["A"]
outputs  = ["Y"]
drive    = 4
kit_cell = "sg13g2_inv_4"
