# C takes A's gate and B's drain, which no transistor of the pair has
[device.A]
gate = "GA"
diffusion = ["DA", "VSS"]

[device.C]
gate = "GA"
diffusion = ["DB", "VSS"]

[[ring]]
net = "VSS"
devices = ["A", "C"]
