format = "elbrix-fixed-assignment/1"
cell = "tstPASS2_1"
width = 5

[devices]
MN0A = { gate_column = 2, flip = false }
MQ0 = { gate_column = 5, flip = false }
MN0B = { gate_column = 7, flip = true }
