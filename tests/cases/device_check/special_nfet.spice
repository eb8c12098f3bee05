* inv with a 0.36 um nFET under areaid.standardc, as Magic extracts it
.subckt inv A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.0936 pd=1.24 as=0.0936 ps=1.24 w=0.36 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A Y 1.2e-17
.ends inv
