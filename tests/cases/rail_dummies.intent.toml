# rail_dummies: the dummies are on VDD as drawn, inside a well on S
[device.A]
gate = "GA"
diffusion = ["DA", "S"]

[device.B]
gate = "GB"
diffusion = ["DB", "S"]

[[row]]
devices = ["A", "B"]
dummy = "VDD"

[[ring]]
net = "S"
devices = ["A", "B"]

[[centroid]]
devices = ["A", "B"]
