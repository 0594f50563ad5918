family = "flop"
clock = "B"
inputs = ["A", "B"]
outputs = ["Y"]
load = "A"

[state]
Y = "IQ"

[liberty]
ff = { IQ = "A" }
functions = { Y = "IQ" }
