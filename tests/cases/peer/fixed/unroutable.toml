format = "elbrix-fixed-assignment/1"
cell = "hand"
width = 3

[devices]
MN = { gate_column = 0, flip = false }
