# ----------------------------------------------------------------------------
# cell.toml : FORKRIGHT pins
# ----------------------------------------------------------------------------
[cell]
name     = "FORKRIGHT"
kind     = "logic"
function = "Y = !(A | B)"
pins     = ["A", "B", "Y", "VDD", "VSS"]
inputs   = ["A", "B"]
outputs  = ["Y"]
drive    = 1
