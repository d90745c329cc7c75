# ----------------------------------------------------------------------------
# cell.toml : BUF_X2 function, pins and drive
# ----------------------------------------------------------------------------
[cell]
name     = "BUF_X2"
kind     = "logic"
function = "Y = A"
pins     = ["A", "Y", "VDD", "VSS"]
inputs   = ["A"]
outputs  = ["Y"]
drive    = 2
kit_cell = "sg13g2_buf_2"
