* a fill whose subcircuit is never closed
.subckt FILL1 VGND VPWR
Cw0 VGND VPWR 8.25e-18
