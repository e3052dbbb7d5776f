name = "tstNSHARE_1"
kind = "logic"
inputs = []
outputs = []

[solve]
rlimit = 50000000
max_sites = 5
