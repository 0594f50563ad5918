* load_cut, cut off before its .ends
.subckt load_cut A B VGND VNB VPB VPWR Y
X0 A clkp Y VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 A clkn Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27825 pd=2.63 as=0.27825 ps=2.63 w=1.05 l=0.15
