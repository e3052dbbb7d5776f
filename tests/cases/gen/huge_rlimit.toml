# elINV_1: what the schematic cannot say. Read by elgen and the characteriser.
name = "elINV_1"
kind = "logic"
inputs = ["A"]          # input pins whose on-track access the generator maximises
outputs = ["Y"]

[function]
Y = "!A"

[solve]
rlimit = 4294967296
max_sites = 6
