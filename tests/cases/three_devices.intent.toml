# three_devices: one centroid group listed both ways round
[device.A]
gate = "GA"
diffusion = ["DA", "VSS"]

[device.B]
gate = "GB"
diffusion = ["DB", "VSS"]

[device.C]
gate = "GC"
diffusion = ["DC", "VSS"]

[[row]]
devices = ["A", "B", "C"]
dummy = "VSS"

[[centroid]]
devices = ["A", "B", "C"]

[[centroid]]
devices = ["C", "B", "A"]
