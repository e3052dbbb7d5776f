# elINV_1: what the schematic cannot say. Read by elgen and the characteriser.
name = "elINV_1"
kind = "logic"
inputs = ["A"]          # input pins whose on-track access the generator maximises
outputs = ["Y"]

[function]
Y = "!A"

[solve]
rlimit = 5000000        # z3 resource count for the whole solve; 'unknown' fails
max_sites = 2        # one site short of what a pair needs
