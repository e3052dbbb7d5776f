name = "tstFLIP_1"
kind = "logic"
inputs = []
outputs = []

[solve]
rlimit = 100000000
max_sites = 6

[[cluster]]
name = "pulldown"
n = ["MNA", "MPB"]      # MPB is a pfet

[[cluster]]
name = "pullup"
p = ["MPA"]
