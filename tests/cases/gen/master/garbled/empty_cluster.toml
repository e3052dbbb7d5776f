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

[[cluster]]
name = "pullup"
p = []                  # no device
