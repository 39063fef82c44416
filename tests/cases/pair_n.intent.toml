# n-channel pair on the substrate, common source VSS
[device.A]
gate = "GA"
diffusion = ["DA", "VSS"]

[device.B]
gate = "GB"
diffusion = ["DB", "VSS"]

[[row]]
devices = ["A", "B"]
dummy = "VSS"

[[ring]]
net = "VSS"
devices = ["A", "B"]

[[centroid]]
devices = ["A", "B"]
