* anshift_case_1, extracted by Magic
.subckt anshift_case_1 CLK D VGND VNB VPB VPWR Q
X0 n1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X1 n1 CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X2 Q n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2.4
+ as=0.2 ps=2.4 w=1 l=0.15
X3 Q n1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.6 as=0.15 ps=1.6 w=0.65 l=0.15
Cw0 CLK VGND 1e-16
Cw1 CLK n1 2e-16
Cw2 D VPWR 50a
Cw3 n1 VGND 0.3f
Rfloat0 m1 0 1e15
Cw4 m1 n1 1e-17
.ends anshift_case_1
