* TIE without its LO port
.subckt TIE VGND VNB VPB VPWR HI
X0 VGND hib hib VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends TIE
