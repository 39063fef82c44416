# swapped_dummy: p-channel pair with its well, ring and dummies on VDD and its source on S
[device.A]
gate = "GA"
diffusion = ["S", "DA"]

[device.B]
gate = "GB"
diffusion = ["S", "DB"]

[[row]]
devices = ["A", "B"]
dummy = "VDD"

[[ring]]
net = "VDD"
devices = ["A", "B"]

[[centroid]]
devices = ["A", "B"]
