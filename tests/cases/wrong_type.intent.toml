[device.A]
gate = "GA"
diffusion = "DA VSS"

[[ring]]
net = "VSS"
devices = ["A"]
