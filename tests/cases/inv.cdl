* a plain inverter
.SUBCKT inv A Y VGND VNB VPB VPWR
MN1 Y A VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MP1 Y A VPWR VPB pfet_01v8_hvt w=1.05
+ l=0.15 m=2
.ENDS
