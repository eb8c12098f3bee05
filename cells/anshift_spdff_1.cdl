* anshift_spdff_1, rising-edge static single-phase D flip-flop
.subckt anshift_spdff_1 CLK D VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O
* data inverter
* MN1 is wide so that db falls soon after D rises, which keeps the kick that a fast D edge gives p small
MP1 db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
MN1 db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
* master, two cross-coupled OAI21 gates, m is D inverted while CLK is low
* MP2 and MN6 are its only clocked devices, each shared by both gates
MP2 p CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15 m=1
MP3 m D p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
MP4 mb db p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
MP5 m mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
MP6 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
MN2 m mb e VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MN3 e D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MN4 mb m f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MN5 f db VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MN6 e CLK f VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
* slave, cross-coupled inverters written low through MN7 and MN8 or through MN9 and MN10 while CLK is high
* Each write has its own clocked device next to the latch, since a shared one joins s and sb while m and mb
* are both high for a moment in a master transition during CLK low.
MN7 s CLK k VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
MN8 k m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
MN9 sb CLK j VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
MN10 j mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
MN11 s sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MN12 sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
MP7 s sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=1
* MP8 is wider than MP7 because sb rising drives the output inverter when Q falls
MP8 sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 m=1
* output inverter
MP9 Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15 m=1
MN13 Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
.ends anshift_spdff_1
