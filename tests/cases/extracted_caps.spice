* an extracted inverter's capacitors, for the capacitor reader's test
.subckt INVX A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
Cw0 A Y 2e-16
Cw1 Y VGND 1.5e-15
.ends
