* cnff_1: master-slave flop with a canary flop behind a delay line and an error output, 1x drive
*
* The path from D and CLK to Q and the ERR output inverter use edff_1's provisional
* sizes: two 1.05 um pfet fingers against one 0.42 um nfet, a P/N width ratio of
* about 5 for 1.28 V. These devices were left at single minimum fingers:
* - the keepers of every latch, as in edff_1
* - the canary flop, whose output is only compared with Q and sampled a cycle later
* - the delay line, whose slowness is its purpose
* - the pfets of the XNOR, which pass c or cb with an nfet beside them
*
* D enters through one inverter of the forward path's size, which feeds every latch, so the pin
* loads its driver as a gate does and the transmission gates see that inverter's edge. Q is
* driven from sb, as in the kit's flops.
*
* The canary samples dn through two inverters, each a minimum pfet over a 2-stack of
* minimum nfets, so that the stack slows the pull-down about as much as the hvt pfet
* limits the pull-up and both D directions see one slow edge of each kind. Design
* targets from dn to dd: 0.2 to 0.35 ns at tt_025C_1v28 and 0.4 to 0.7 ns at
* ss_n40C_1v28, either D direction. The canary's window, from its last capture of D
* to the main flop's, lies before the rising CLK edge and adds the canary latch's
* own setup, which its minimum pfets make longer for a rising D. Design targets for
* the window: 0.25 to 0.55 ns at tt_025C_1v28 and 0.5 to 1.3 ns at ss_n40C_1v28,
* for a rising and a falling D.

.SUBCKT cnff_1 CLK D VGND VNB VPB VPWR Q ERR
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

* SLAVE LATCH, OPEN WHILE CLK IS HIGH
MNST mb clkp s VNB nfet_01v8 w=0.42 l=0.15 m=1
MPST mb clkn s VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
MNSI sb s VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPSI sb s VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
MPSK ps1 sb VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MPSC s clkp ps1 VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MNSC s clkn ns1 VNB nfet_01v8 w=0.42 l=0.15 m=1
MNSK ns1 sb VGND VNB nfet_01v8 w=0.42 l=0.15 m=1

* OUTPUT
MNQ Q sb VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPQ Q sb VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2

* DELAY LINE, dn TO dd THROUGH TWO INVERTERS
MNL1 db dn nl1 VNB nfet_01v8 w=0.42 l=0.15 m=1
MNL2 nl1 dn VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPL1 db dn VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MNL3 dd db nl2 VNB nfet_01v8 w=0.42 l=0.15 m=1
MNL4 nl2 db VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPL2 dd db VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1

* CANARY MASTER LATCH, OPEN WHILE CLK IS LOW
MNAT dd clkn a VNB nfet_01v8 w=0.42 l=0.15 m=1
MPAT dd clkp a VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MNAI ab a VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPAI ab a VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MPAK pa1 ab VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MPAC a clkn pa1 VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MNAC a clkp na1 VNB nfet_01v8 w=0.42 l=0.15 m=1
MNAK na1 ab VGND VNB nfet_01v8 w=0.42 l=0.15 m=1

* CANARY SLAVE LATCH, OPEN WHILE CLK IS HIGH
MNBT ab clkp c VNB nfet_01v8 w=0.42 l=0.15 m=1
MPBT ab clkn c VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MNBI cb c VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPBI cb c VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MPBK pb1 cb VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MPBC c clkp pb1 VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MNBC c clkn nb1 VNB nfet_01v8 w=0.42 l=0.15 m=1
MNBK nb1 cb VGND VNB nfet_01v8 w=0.42 l=0.15 m=1

* XNOR OF THE CANARY AND THE SLAVE, x = sb ? cb : c
MNX1 cb sb x VNB nfet_01v8 w=0.42 l=0.15 m=1
MPX1 cb s x VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MNX2 c s x VNB nfet_01v8 w=0.42 l=0.15 m=1
MPX2 c sb x VPB pfet_01v8_hvt w=0.42 l=0.15 m=1

* ERROR OUTPUT
MNE ERR x VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPE ERR x VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
.ENDS
