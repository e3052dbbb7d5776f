name = "tstORDER_1"
kind = "logic"
inputs = []
outputs = ["Y"]

[function]
Y = "!(A & B)"

[solve]
rlimit = 15000000       # about four times the count of a solve (README)
max_sites = 5

[[cluster]]
name = "pull"           # crossed, A before B in the n row and B before A in the p row
n = ["MNA", "MNB"]
p = ["MPB", "MPA"]
