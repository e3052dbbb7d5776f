# A cell TOML whose output has no function: the characteriser must name this file.
name = "elINV_1"
kind = "logic"
inputs = ["A"]
outputs = ["Y"]
