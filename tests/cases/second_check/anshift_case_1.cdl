* Cell of the second check's tests, with the flip-flop ports
.SUBCKT anshift_case_1 CLK D VGND VNB VPB VPWR Q
MP1 n1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
MN1 n1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MP2 Q n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1
MN2 Q n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
.ENDS
