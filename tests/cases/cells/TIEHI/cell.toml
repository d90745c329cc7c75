# ----------------------------------------------------------------------------
# cell.toml : TIEHI function, pins and drive
# ----------------------------------------------------------------------------
[cell]
name     = "TIEHI"
kind     = "logic"
function = "Y = 1"
pins     = ["Y", "VDD", "VSS"]
inputs   = []
outputs  = ["Y"]
drive    = 1
kit_cell = "sg13g2_tiehi"
