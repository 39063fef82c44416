# rail_dummies: the dummies should be on the well net S
[device.A]
gate = "GA"
diffusion = ["DA", "S"]

[device.B]
gate = "GB"
diffusion = ["DB", "S"]

[[row]]
devices = ["A", "B"]
dummy = "S"

[[ring]]
net = "S"
devices = ["A", "B"]

[[centroid]]
devices = ["A", "B"]
