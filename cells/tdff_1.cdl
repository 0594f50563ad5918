* tdff_1: master-slave flop with a transition detector and an error output, 1x drive
*
* The path from D and CLK to Q and the ERR output inverter use edff_1's provisional
* sizes: two 1.05 um pfet fingers against one 0.42 um nfet, a P/N width ratio of
* about 5 for 1.28 V. The pfet of the pulsed latch's transmission gate (MPTT) has
* them too: with one minimum finger, a rising D only reached 0.8 V on t within the
* pulse on the extracted cell, and t and tb then hung near mid-supply for
* nanoseconds. These devices were left at single minimum fingers:
* - the keepers of the master and slave latches, as in edff_1
* - the rest of the pulsed latch, the pulse generator and its delay chain, which
*   only have to write a node inside the pulse and set the window
* - the pfets of the XNOR, which pass t or tb with an nfet beside them. ERR is
*   sampled one cycle later, and more fingers here would push the cell past 26
*   gate columns.
*
* D enters through one inverter of the forward path's size, which feeds every latch, so the pin
* loads its driver as a gate does and the transmission gates see that inverter's edge. Q is
* driven from sb, as in the kit's flops.
*
* The pulsed latch is open from the pulse generator's delay after the rising CLK
* edge until the chain (a 2-stack pull-up, then a 2-stack pull-down) has flipped
* the NAND. Design target for the closing edge of the window, counted from the
* rising CLK edge, for a rising and a falling D: at most 1.3 ns at tt_025C_1v28 and
* 3.0 ns at ss_n40C_1v28. The block runs at a 10 ns period at ss_n40C_1v28, so short
* paths into D need up to 3.0 ns of hold padding there, two pairs of the kit's
* dlygate4sd1_1 and buf_1 (about 1.9 ns a pair at ss_n40C_1v28 on the extracted
* kit cells). A path padded that way arrives after 1.3 ns at tt_025C_1v28 too,
* because the padding speeds up by 2.27 from ss to tt and the window by about
* the same. The window still covers late data for almost a third of the period.

.SUBCKT tdff_1 CLK D VGND VNB VPB VPWR Q ERR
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
* MPMO is 1.0 um, so that its single finger hangs from the top of its strip and its gate
* clears the poly of the p finger above it in its column
MNMO mo m VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPMO mo m VPWR VPB pfet_01v8_hvt w=1.0 l=0.15 m=1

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

* PULSE GENERATOR, pb LOW FROM clkp RISING UNTIL THE CHAIN TURNS c LOW
MPD1 pd1 clkn VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MPD2 a clkn pd1 VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MND1 a clkn VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPD3 c a VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MND2 c a nd1 VNB nfet_01v8 w=0.42 l=0.15 m=1
MND3 nd1 a VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPG1 pb clkp VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MPG2 pb c VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MNG1 pb clkp ng1 VNB nfet_01v8 w=0.42 l=0.15 m=1
MNG2 ng1 c VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MNP p pb VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPP p pb VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1

* PULSED LATCH, OPEN WHILE p IS HIGH
MNTT dn p t VNB nfet_01v8 w=0.42 l=0.15 m=1
MPTT dn pb t VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
MNTI tb t VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPTI tb t VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MPTK pt1 tb VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MPTC t p pt1 VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MNTC t pb nt1 VNB nfet_01v8 w=0.42 l=0.15 m=1
MNTK nt1 tb VGND VNB nfet_01v8 w=0.42 l=0.15 m=1

* XNOR OF THE PULSED LATCH AND THE SLAVE, x = sb ? t : tb
MNX1 t sb x VNB nfet_01v8 w=0.42 l=0.15 m=1
MPX1 t s x VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MNX2 tb s x VNB nfet_01v8 w=0.42 l=0.15 m=1
MPX2 tb sb x VPB pfet_01v8_hvt w=0.42 l=0.15 m=1

* ERROR OUTPUT
MNE ERR x VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPE ERR x VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
.ENDS
