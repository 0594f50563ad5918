* two inverters in a chain, to place with the search
.SUBCKT two_inverters A Y VGND VNB VPB VPWR
MN1 m A VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MP1 m A VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
MN2 Y m VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MP2 Y m VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
.ENDS
