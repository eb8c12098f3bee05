* inv with its devices left out
.subckt inv A Y VGND VNB VPB VPWR
Cw0 A Y 1.2e-17
.ends inv
