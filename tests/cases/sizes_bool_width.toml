# a sizes file whose MP1 width is a bool, which must be refused
[design]
i0_ua = 0.5
vref = 0.9
rf_kohm = 20.0
k = 4
[bias]
k_ratio = 8
unit = { type = "nfet", w = 4.0, l = 4.0 }
rb = { model = "sky130_fd_pr__res_high_po_0p69", w = 0.69, l = 122.0, segments = 4 }
rc = { model = "sky130_fd_pr__res_high_po_0p69", w = 0.69, l = 122.0, segments = 101 }
sense = { type = "nfet", w = 40.0, l = 1.0 }
ib_series = 2
[ok]
rx = { model = "sky130_fd_pr__res_high_po_0p69", w = 0.69, l = 122.0, segments = 39 }
[device.MP1]
type = "pfet"
w = true
l = 20.0
fingers = 2
series = 1
i0_units = 2.5
[supply]
bias = 2.5
front_end = 18.25
buffer_tails = 4.0
buffer_biases = 2.0
buffer_floating = 2.0
output_per_isb = 1.0
ok = 1.2
