* edff_1: master-slave flop with a shadow latch and an error output, 1x drive
*
* Provisional sizes: until the sizing study lands, the forward path uses a P/N
* width ratio of about 5 (two 1.05 um pfet fingers against one 0.42 um nfet),
* which is what 1.28 V needs, and every keeper uses minimum 0.42 um devices.
*
* D enters through one inverter of the forward path's size, which feeds every latch, so the pin
* loads its driver as a gate does and the transmission gates see that inverter's edge. Q is
* driven from sb, as in the kit's flops.

.SUBCKT edff_1 CLK D VGND VNB VPB VPWR Q ERR
*.PININFO CLK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O ERR:O

* LOCAL CLOCKS
MNC0 clkn CLK VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPC0 clkn CLK VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
MNC1 clkp clkn VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPC1 clkp clkn VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2

* INPUT
MNI dn D VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPI dn D VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2

* MASTER LATCH, OPEN WHILE CLK IS LOW
MNMT dn clkn m VNB nfet_01v8 w=0.42 l=0.15 m=1
MPMT dn clkp m VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
MNMI mb m VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPMI mb m VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
MPMK pm1 mb VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MPMC m clkn pm1 VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MNMC m clkp nm1 VNB nfet_01v8 w=0.42 l=0.15 m=1
MNMK nm1 mb VGND VNB nfet_01v8 w=0.42 l=0.15 m=1

* SLAVE INPUT: the slave takes !m from an inverter of its own, so that the open slave's
* old level loads this inverter and not mb while the closed master resolves
MNMO mo m VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPMO mo m VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=1

* SLAVE LATCH, OPEN WHILE CLK IS HIGH
MNST mo clkp s VNB nfet_01v8 w=0.42 l=0.15 m=1
MPST mo clkn s VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
MNSI sb s VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPSI sb s VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
MPSK ps1 sb VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MPSC s clkp ps1 VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MNSC s clkn ns1 VNB nfet_01v8 w=0.42 l=0.15 m=1
MNSK ns1 sb VGND VNB nfet_01v8 w=0.42 l=0.15 m=1

* OUTPUT
MNQ Q sb VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPQ Q sb VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2

* SHADOW LATCH, OPEN WHILE CLK IS HIGH
MNHT dn clkp h VNB nfet_01v8 w=0.42 l=0.15 m=1
MPHT dn clkn h VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
MNHI hb h VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPHI hb h VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
MPHK ph1 hb VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MPHC h clkp ph1 VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MNHC h clkn nh1 VNB nfet_01v8 w=0.42 l=0.15 m=1
MNHK nh1 hb VGND VNB nfet_01v8 w=0.42 l=0.15 m=1

* XNOR OF THE SHADOW AND THE SLAVE, x = sb ? h : hb
MNX1 h sb x VNB nfet_01v8 w=0.42 l=0.15 m=1
MPX1 h s x VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
MNX2 hb s x VNB nfet_01v8 w=0.42 l=0.15 m=1
MPX2 hb sb x VPB pfet_01v8_hvt w=1.05 l=0.15 m=2

* ERROR OUTPUT
MNE ERR x VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPE ERR x VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
.ENDS
