* two inverters in a chain, the first with an n finger in each half, to place passages
.SUBCKT passage_pairs A Z VGND VNB VPB VPWR
MN1 Y A VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MN2 Y A VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MP1 Y A VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
MN3 Z Y VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MP3 Z Y VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
.ENDS
