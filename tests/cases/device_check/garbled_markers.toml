# Marker table cut off inside an entry
[[marker]]
name = "LVID"
layer = 81
datatype = 60
polarity = "n
device = "sky130_fd_pr__nfet_01v8"
