format = "elbrix-fixed-assignment/1"
cell = "tstNEXTW_1"
width = 5

[devices]
MN0 = { gate_column = 2, flip = false }
MN1 = { gate_column = 7, flip = false }
MP0 = { gate_column = 5, flip = false }
