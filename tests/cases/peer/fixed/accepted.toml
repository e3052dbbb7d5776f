format = "elbrix-fixed-assignment/1"
cell = "hand"
width = 2

[devices]
MN = { gate_column = 1, flip = true }

[routing]
edges = ["c1_right_rail"]
flags = []

[routing.nets]
A = ["poly_c1"]
B = ["li_b"]
Y = ["diff_c1_left", "li_y"]
VGND = ["diff_c1_right", "rail_vgnd"]
