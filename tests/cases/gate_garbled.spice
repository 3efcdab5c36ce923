* Garbled device case: an inverter whose pull-up line lost its source, body and model
* ------------------------------------------------------------------
*  gate_garbled.spice : inverter with a truncated device line
* ------------------------------------------------------------------
.subckt INV_CASE A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 Y A w=0.42 l=0.15
.ends
