family = "flop"
clock = "B
inputs = ["A", "B"]
