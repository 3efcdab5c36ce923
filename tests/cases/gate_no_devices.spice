* Lost devices case: an inverter's schematic with no transistor left
* ------------------------------------------------------------------
*  gate_no_devices.spice : inverter subcircuit with no device line
* ------------------------------------------------------------------
.subckt INV_1 A VGND VNB VPB VPWR Y
.ends
