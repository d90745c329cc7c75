# ----------------------------------------------------------------------------
# cell.toml : CROSS_X1 function, pins and drive
# ----------------------------------------------------------------------------
[cell]
name     = "CROSS_X1"
kind     = "logic"
function = "Y = A"
pins     = ["A", "B", "Y", "Z", "VDD", "VSS"]
inputs   = ["A", "B"]
outputs  = ["Y", "Z"]
drive    = 1
