# elCONB_1: what the schematic cannot say. Read by elgen and the characteriser.
name = "elCONB_1"
kind = "logic"
inputs = []             # a tie cell: no inputs, so no arcs and no access objective
outputs = ["HI", "LO"]

[function]
HI = "1"
LO = "0"

[solve]
rlimit = 200000000      # z3 resource count for the whole solve; 'unknown' fails
max_sites = 3          # one site short: its gates would stand one column apart
