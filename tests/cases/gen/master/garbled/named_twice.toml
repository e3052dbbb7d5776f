name = "tstFLIP_1"
kind = "logic"
inputs = []
outputs = []

[solve]
rlimit = 100000000
max_sites = 6

[[cluster]]
name = "pair"
n = ["MNA", "MNB"]

[[cluster]]
name = "pair"           # named twice
p = ["MPA", "MPB"]
