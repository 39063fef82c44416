[device.A]
gate = "G A"
diffusion = ["DA", "VSS"]

[[ring]]
net = "VSS"
devices = ["A"]
