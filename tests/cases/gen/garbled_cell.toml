name = "elINV_1"
kind = logic
inputs = ["A"]
outputs = ["Y"]
