* Inverter cut off in the middle of a device line
.subckt test_inv_1 A VGND VNB VPB VPWR Y
MN1 Y A VGND
