name = "tstFLIP_1"
kind = "logic"
inputs = []
outputs = []

[solve]
rlimit = 10000000       # about four times the count of a solve (README)
max_sites = 6

[[cluster]]
name = "pulldown"
n = ["MNA", "MNB"]

[[cluster]]
name = "pullup"
p = ["MPA", "MPB"]
