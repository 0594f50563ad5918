* tdff_1 with D and CLK in each other's place
.subckt tdff_1 D CLK VGND VNB VPB VPWR Q ERR
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 ERR CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends tdff_1
