* Floating gate case: a two-stage buffer whose second stage reads MDI, not MID
* ------------------------------------------------------------------
*  gate_floating.spice : buffer with a misspelled inner net
* ------------------------------------------------------------------
.subckt BUF_CASE A VGND VNB VPB VPWR X
XMN0 MID A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 MID A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1 X MDI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 X MDI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
