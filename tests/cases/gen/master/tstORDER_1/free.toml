name = "tstORDER_1"
kind = "logic"
inputs = []
outputs = ["Y"]

[function]
Y = "!(A & B)"

[solve]
rlimit = 10000000       # about four times the count of a solve (README)
max_sites = 4
