# ----------------------------------------------------------------------------
# cell.toml : MISSING_X1 pins
# ----------------------------------------------------------------------------
[cell]
name     = "MISSING_X1"
kind     = "logic"
function = "Y = !A"
pins     = ["A", "Y", "VDD", "VSS"]
inputs   = ["A"]
outputs  = ["Y"]
drive    = 1
