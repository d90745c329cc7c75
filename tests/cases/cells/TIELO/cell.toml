# ----------------------------------------------------------------------------
# cell.toml : TIELO function, pins and drive
# ----------------------------------------------------------------------------
[cell]
name     = "TIELO"
kind     = "logic"
function = "Y = 0"
pins     = ["Y", "VDD", "VSS"]
inputs   = []
outputs  = ["Y"]
drive    = 1
kit_cell = "sg13g2_tielo"
