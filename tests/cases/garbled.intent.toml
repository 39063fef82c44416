[device.A]
gate = "GA
diffusion = ["DA", "VSS"]
