name = "tstNPAIR_1"
kind = "logic"
inputs = ["A", "B"]
outputs = ["Y"]

[function]
Y = "!(A | B)"

[solve]
rlimit = 200000000
max_sites = 5
