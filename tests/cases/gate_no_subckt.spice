* Missing subcircuit case: inverter devices with no .subckt line around them
* ------------------------------------------------------------------
*  gate_no_subckt.spice : inverter devices outside any subcircuit
* ------------------------------------------------------------------
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
