# ----------------------------------------------------------------------------
# cell.toml : GARBLED_X1 with an unclosed pin list
# ----------------------------------------------------------------------------
[cell]
name     = "GARBLED_X1"
kind     = "logic"
function = "Y = !A"
pins     = ["A", "Y", "VDD", "VSS"
inputs   = ["A"]
outputs  = ["Y"]
drive    = 1
