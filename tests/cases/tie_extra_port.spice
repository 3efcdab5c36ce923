* TIE with an input port, which a tie cell can't have
.subckt TIE A VGND VNB VPB VPWR HI LO
X0 VGND hib hib VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends TIE
