* Two nFET flavours in one band
.subckt test_nand_1 A B VGND VNB VPB VPWR Y
MN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
MN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 m=1
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
MP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
.ends
