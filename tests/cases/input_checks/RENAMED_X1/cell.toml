# ----------------------------------------------------------------------------
# cell.toml : RENAMED_X1 with another name in the description only
# ----------------------------------------------------------------------------
[cell]
name     = "INV_X1"
kind     = "logic"
function = "Y = !A"
pins     = ["A", "Y", "VDD", "VSS"]
inputs   = ["A"]
outputs  = ["Y"]
drive    = 1
