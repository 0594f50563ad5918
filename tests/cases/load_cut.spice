* load_cut, extracted-style: a pass gate from A to Y and an inverter that A does not reach
.subckt load_cut A B VGND VNB VPB VPWR Y
X0 A clkp Y VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 A clkn Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27825 pd=2.63 as=0.27825 ps=2.63 w=1.05 l=0.15
X2 bn B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27825 pd=2.63 as=0.27825 ps=2.63 w=1.05 l=0.15
C0 A VGND 0.21f
C1 Y clkn 0.05f
C2 bn VGND 0.13f
C3 clkp bn 0.02f
.ends
