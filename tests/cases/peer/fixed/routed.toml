format = "elbrix-fixed-assignment/1"
cell = "hand"
width = 2

[devices]
MN = { gate_column = 1, flip = true }
