format = "elbrix-fixed-assignment/1"
cell = "tstFLIP_1"
width = 6

[devices]
MNA = { gate_column = 7, flip = true }
MNB = { gate_column = 9, flip = true }
MPA = { gate_column = 2, flip = false }
MPB = { gate_column = 4, flip = false }
