name = "tstSEVEN_1"
kind = "logic"
inputs = ["A", "B"]
outputs = ["X"]

[function]
X = "A & B"

[solve]
rlimit = 100000000
max_sites = 8

[[cluster]]
name = "nand"
n = ["MNA", "MNB"]
p = ["MPA", "MPB"]

[[cluster]]
name = "out"
n = ["MNX1", "MNX2"]    # MPX is in no cluster
