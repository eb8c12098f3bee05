* anshift_tspcdff_1, extracted by Magic
.subckt anshift_tspcdff_1 CLK D VGND VNB VPB VPWR Q
X0 VPWR y a VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X1 qb y VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.126 pd=1.44 as=0.0651 ps=0.73 w=0.42 l=0.15
X2 VGND qb Q VNB sky130_fd_pr__nfet_01v8 ad=0.1479 pd=1.19 as=0.195 ps=1.9 w=0.65 l=0.15
X3 y x b VNB sky130_fd_pr__nfet_01v8 ad=0.195 pd=1.9 as=0.1479 ps=1.19 w=0.65 l=0.15
X4 c CLK qb VNB sky130_fd_pr__nfet_01v8 ad=0.1479 pd=1.19 as=0.126 ps=1.44 w=0.42 l=0.15
X5 VGND y c VNB sky130_fd_pr__nfet_01v8 ad=0.10075 pd=0.96 as=0.1479 ps=1.19 w=0.65 l=0.15
X6 x D VGND VNB sky130_fd_pr__nfet_01v8 ad=0.195 pd=1.9 as=0.10075 ps=0.96 w=0.65 l=0.15
X7 a D VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.126 pd=1.44 as=0.0651 ps=0.73 w=0.42 l=0.15
X8 y CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0651 pd=0.73 as=0.2004 ps=1.54 w=0.42 l=0.15
X9 VPWR qb Q VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2004 pd=1.54 as=0.3 ps=2.6 w=1 l=0.15
X10 b CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1479 pd=1.19 as=0.1479 ps=1.19 w=0.42 l=0.15
X11 a CLK x VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0651 pd=0.73 as=0.126 ps=1.44 w=0.42 l=0.15
X12 VPWR qb y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
Cw0 CLK D 9.79e-18
Cw1 CLK Q 2.311e-17
Cw2 CLK VGND 1.2694e-16
Cw3 CLK VNB 2.6136e-16
Cw4 CLK VPB 1.7535e-16
Cw5 CLK VPWR 5.181e-17
Cw6 CLK a 9.01e-18
Cw7 CLK b 4.53e-18
Cw8 CLK c 8.74e-18
Cw9 CLK qb 1.961e-16
Cw10 CLK x 3.6894e-16
Cw11 CLK y 3.249e-16
Cw12 D VGND 2.591e-17
Cw13 D VNB 9.407e-17
Cw14 D VPB 7.794e-17
Cw15 D VPWR 2.063e-17
Cw16 D a 7.54e-18
Cw17 D x 4.995e-17
Cw18 D y 8.975e-17
Cw19 Q VGND 1.8234e-16
Cw20 Q VNB 8.293e-17
Cw21 Q VPB 2.867e-17
Cw22 Q VPWR 9.729e-17
Cw23 Q qb 1.3438e-16
Cw24 Q x 4.81e-18
Cw25 Q y 4.03e-18
Cw26 VGND VNB 6.408e-16
Cw27 VGND VPB 1.59e-17
Cw28 VGND VPWR 2.432e-17
Cw29 VGND b 1.145e-17
Cw30 VGND c 1.558e-17
Cw31 VGND qb 9.157e-17
Cw32 VGND x 4.5558e-16
Cw33 VGND y 5.713e-17
Cw34 VNB VPB 1.13634e-15
Cw35 VNB VPWR 5.021e-16
Cw36 VNB a 1.654e-17
Cw37 VNB qb 2.1357e-16
Cw38 VNB x 1.8028e-16
Cw39 VNB y 1.5136e-16
Cw40 VPB VPWR 1.8852e-16
Cw41 VPB a 1.581e-17
Cw42 VPB qb 1.973e-16
Cw43 VPB x 7.39e-17
Cw44 VPB y 2.4186e-16
Cw45 VPWR a 2.1722e-16
Cw46 VPWR qb 2.247e-16
Cw47 VPWR x 1.1665e-16
Cw48 VPWR y 2.2366e-16
Cw49 a x 1.6029e-16
Cw50 a y 1.212e-17
Cw51 b x 1.423e-17
Cw52 b y 3.13e-18
Cw53 c qb 5.36e-18
Cw54 c x 6.74e-18
Cw55 qb x 1.1227e-16
Cw56 qb y 3.1576e-16
Cw57 x y 2.8213e-16
.ends anshift_tspcdff_1
