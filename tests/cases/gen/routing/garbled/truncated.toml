format = "elbrix-fixed-assignment/1"
cell = "elINV_1"
width = 3

[devices]
MN = { gate_column = 2, flip = tr
