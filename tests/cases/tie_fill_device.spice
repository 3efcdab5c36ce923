* a fill that holds a transistor, as a fill must not
.subckt FILL1 VGND VPWR
Cw0 VGND VPWR 8.25e-18
X0 VGND VGND VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Rfloat0 untied_substrate 0 1e15
.ends FILL1
