[device.A]
gate = "GA"
diffusion = ["DA", "VSS"]

[[centroid]]
devices = ["A", "B"]
