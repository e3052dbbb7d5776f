format = "elbrix-fixed-assignment/1"
cell = "tstNPAIR_1"
width = 5

[devices]
MN1 = { gate_column = 2, flip = false }
MN2 = { gate_column = 7, flip = true }
