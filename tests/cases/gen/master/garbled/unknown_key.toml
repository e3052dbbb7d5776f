name = "tstFLIP_1"
kind = "logic"
inputs = []
outputs = []

[solve]
rlimit = 100000000
max_sites = 6

[[cluster]]
name = "pulldown"
n = ["MNA", "MNB"]
flipped = true          # no such key

[[cluster]]
name = "pullup"
p = ["MPA", "MPB"]
