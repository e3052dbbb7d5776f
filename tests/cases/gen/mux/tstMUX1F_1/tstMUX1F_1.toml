# tstMUX1F_1: the one-finger mux as a case for the placement master, with elMUX2B_1's clusters.
name = "tstMUX1F_1"
kind = "logic"
inputs = ["A0", "A1", "S"]
outputs = ["X"]

[function]
X = "(S & A1) | (!S & A0)"

[solve]
rlimit = 1000000000     # a count for the case's run; 'unknown' fails (signoff/pending, plan:case:mux-one-finger)
max_sites = 28          # the widest the known-layout search tried

# Clusters (architecture section 3): the master places these, not devices. Each is one block of the
# schematic whose devices share diffusion or a gate; the order of each row is left to right when the
# cluster is not flipped.
[[cluster]]
name = "sinv"           # the S inverter: one gate column, S
n = ["MNS"]
p = ["MPS"]

[[cluster]]
name = "side0"          # side 0's Isolator with its Trimmer: G0 and SB on both
n = ["MI0"]
p = ["MT0"]

[[cluster]]
name = "side1"
n = ["MI1"]
p = ["MT1"]

[[cluster]]
name = "pass0"          # pass transistor 0 with its pfet half
n = ["MN0"]
p = ["MQ0"]

[[cluster]]
name = "pass1"
n = ["MN1"]
p = ["MQ1"]

[[cluster]]
name = "out"            # the restorer and the output inverter, sharing the rails
n = ["MNR", "MNO"]
p = ["MPR", "MPO"]
