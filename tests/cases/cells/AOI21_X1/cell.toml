# ----------------------------------------------------------------------------
# cell.toml : AOI21_X1 function, pins and drive
# ----------------------------------------------------------------------------
[cell]
name     = "AOI21_X1"
kind     = "logic"
function = "Y = !((A1 & A2) | B)"
pins     = ["A1", "A2", "B", "Y", "VDD", "VSS"]
inputs   = ["A1", "A2", "B"]
outputs  = ["Y"]
drive    = 1
kit_cell = "sg13g2_a21oi_1"
