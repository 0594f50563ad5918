family = "flop"
clock = "B"
inputs = ["A", "B", "E"]
outputs = ["Y"]
load = "A"

[state]
Y = "IQ"

[liberty]
ff = { IQ = "A" }
functions = { Y = "IQ" }
