[[spec]]
name = "delay"
figure = "decision.delay_ns"
max = 150
unit = "ns"

[[spec]]
name = "step"
figure = "transfer.min_code_step"
min = 1
unit = "LSB"
