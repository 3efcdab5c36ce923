* ------------------------------------------------------------------
*  mirror_fa.spice : 28-transistor mirror full adder, schematic
* ------------------------------------------------------------------

* Unit 0.42/0.42, inner factor 1/2. The three-high sum stacks are 0.63 um,
* every other carry and sum device 0.42 um. CIN is nearest the output in
* every stack, so in the COUTb branch of the sum stage the A, B, CIN group
* sits at SUMb and the COUTb device at the rail.

.subckt totalizer_mirror_fa A B CIN VGND VNB VPB VPWR COUT SUM

* carry pull-down
XNC1  cn1   A     VGND  VNB  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XNC2  COUTb B     cn1   VNB  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XNC3  cn2   A     VGND  VNB  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XNC4  cn2   B     VGND  VNB  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XNC5  COUTb CIN   cn2   VNB  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15

* carry pull-up
XPC1  cp1   A     VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt  W=0.42 L=0.15
XPC2  COUTb B     cp1   VPB  sky130_fd_pr__pfet_01v8_hvt  W=0.42 L=0.15
XPC3  cp2   A     VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt  W=0.42 L=0.15
XPC4  cp2   B     VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt  W=0.42 L=0.15
XPC5  COUTb CIN   cp2   VPB  sky130_fd_pr__pfet_01v8_hvt  W=0.42 L=0.15

* sum pull-down
XNS1  sn1   A     VGND  VNB  sky130_fd_pr__nfet_01v8      W=0.63 L=0.15
XNS2  sn2   B     sn1   VNB  sky130_fd_pr__nfet_01v8      W=0.63 L=0.15
XNS3  SUMb  CIN   sn2   VNB  sky130_fd_pr__nfet_01v8      W=0.63 L=0.15
XNS4  sn3   COUTb VGND  VNB  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XNS5  SUMb  A     sn3   VNB  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XNS6  SUMb  B     sn3   VNB  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XNS7  SUMb  CIN   sn3   VNB  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15

* sum pull-up
XPS1  sp1   A     VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt  W=0.63 L=0.15
XPS2  sp2   B     sp1   VPB  sky130_fd_pr__pfet_01v8_hvt  W=0.63 L=0.15
XPS3  SUMb  CIN   sp2   VPB  sky130_fd_pr__pfet_01v8_hvt  W=0.63 L=0.15
XPS4  sp3   COUTb VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt  W=0.42 L=0.15
XPS5  SUMb  A     sp3   VPB  sky130_fd_pr__pfet_01v8_hvt  W=0.42 L=0.15
XPS6  SUMb  B     sp3   VPB  sky130_fd_pr__pfet_01v8_hvt  W=0.42 L=0.15
XPS7  SUMb  CIN   sp3   VPB  sky130_fd_pr__pfet_01v8_hvt  W=0.42 L=0.15

* output inverters
XNO1  COUT  COUTb VGND  VNB  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XPO1  COUT  COUTb VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt  W=0.42 L=0.15
XNO2  SUM   SUMb  VGND  VNB  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15
XPO2  SUM   SUMb  VPWR  VPB  sky130_fd_pr__pfet_01v8_hvt  W=0.42 L=0.15

.ends
