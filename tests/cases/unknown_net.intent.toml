[device.A]
gate = "GA"
diffusion = ["DA", "VSS"]

[[ring]]
net = "VDD"
devices = ["A"]
