# ----------------------------------------------------------------------------
# cell.toml : FORKLEFT pins
# ----------------------------------------------------------------------------
[cell]
name     = "FORKLEFT"
kind     = "logic"
function = "Y = !(A & B)"
pins     = ["A", "B", "Y", "VDD", "VSS"]
inputs   = ["A", "B"]
outputs  = ["Y"]
drive    = 1
