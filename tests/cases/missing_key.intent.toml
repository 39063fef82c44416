[device.A]
gate = "GA"
diffusion = ["DA", "VSS"]

[device.B]
gate = "GB"
diffusion = ["DB", "VSS"]

[[row]]
devices = ["A", "B"]
