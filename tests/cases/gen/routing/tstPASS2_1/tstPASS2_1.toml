name = "tstPASS2_1"
kind = "logic"
inputs = ["A0", "G0", "S"]
outputs = ["M"]

[function]
M = "A0"

[solve]
rlimit = 200000000
max_sites = 5
