# tstO21AI_1: a test fixture, not a library cell. Y = !((A1 | A2) & B1): B1 -> Y is sensitised by
# three side states (A1 A2 = 01, 10, 11) whose delays differ, so the slowest-state search has work.
name = "tstO21AI_1"
kind = "logic"
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]

[function]
Y = "!((A1 | A2) & B1)"
