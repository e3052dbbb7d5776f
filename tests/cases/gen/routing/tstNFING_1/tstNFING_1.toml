name = "tstNFING_1"
kind = "logic"
inputs = ["A"]
outputs = ["Y"]

[function]
Y = "!A"

[solve]
rlimit = 200000000
max_sites = 4
