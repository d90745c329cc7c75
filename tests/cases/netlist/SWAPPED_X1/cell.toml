# ----------------------------------------------------------------------------
# cell.toml : SWAPPED_X1 pins
# ----------------------------------------------------------------------------
[cell]
name     = "SWAPPED_X1"
kind     = "logic"
function = "Y = !A"
pins     = ["A", "Y", "VDD", "VSS"]
inputs   = ["A"]
outputs  = ["Y"]
drive    = 1
