# ----------------------------------------------------------------------------
# cell.toml : CHAIN_X1 function, pins and drive
# ----------------------------------------------------------------------------
[cell]
name     = "CHAIN_X1"
kind     = "logic"
function = "Y = !A"
pins     = ["A", "Y", "VDD", "VSS"]
inputs   = ["A"]
outputs  = ["Y"]
drive    = 1
