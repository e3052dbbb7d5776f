name = "tstNPASS_1"
kind = "logic"
inputs = ["B", "A"]
outputs = ["X"]

[function]
X = "A&B"

[solve]
rlimit = 200000000
max_sites = 3
