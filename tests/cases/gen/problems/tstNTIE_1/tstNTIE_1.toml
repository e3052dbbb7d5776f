name = "tstNTIE_1"
kind = "logic"
inputs = ["A"]
outputs = []

[solve]
rlimit = 200000000
max_sites = 4
