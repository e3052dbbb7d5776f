name = "tstLATER_1"
kind = "logic"
inputs = ["A", "B"]
outputs = []

[solve]
rlimit = 130000000      # about four times the count of a solve (README)
max_sites = 3
