name = "tstNEXTW_1"
kind = "logic"
inputs = []
outputs = []

[solve]
rlimit = 40000000       # about four times the count of a solve (README)
max_sites = 6
