# Test table for two small leaves

[device.P]
cell = "pair"
model = "sky130_fd_pr__nfet_01v8"
gate = "g"
channel = ["s", "a"]
w = 4
l = 0.15
nf = 5
sa = 1.5
sb = 2.0
sd = 0.33

[device.Q]
cell = "pair"
model = "sky130_fd_pr__nfet_01v8"
gate = "g"
channel = ["b", "s"]
w = 4
l = 1
nf = 1
sa = 3.0
sb = 3.0
sd = 0.29

[device.K]
cell = "sink"
model = "sky130_fd_pr__nfet_01v8"
gate = "g"
channel = ["out", "vss"]
w = 4
l = 1
nf = 4
sa = 1.58
sb = 1.58
sd = 0.29

[match]
Q = "K"
