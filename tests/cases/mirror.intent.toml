# mirror: A is the diode on G, B the output on DB, both sourced on VSS
[device.A]
gate = "G"
diffusion = ["G", "VSS"]

[device.B]
gate = "G"
diffusion = ["DB", "VSS"]

[[row]]
devices = ["A", "B"]
dummy = "VSS"

[[ring]]
net = "VSS"
devices = ["A", "B"]

[[centroid]]
devices = ["A", "B"]
