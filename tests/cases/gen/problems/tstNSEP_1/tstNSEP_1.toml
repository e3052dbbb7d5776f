name = "tstNSEP_1"
kind = "logic"
inputs = []
outputs = []

[solve]
rlimit = 200000000
max_sites = 5
