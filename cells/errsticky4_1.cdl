* errsticky4_1: sticky OR of four error inputs, cleared by RESET_B, 1x drive
*
* A flop with an asynchronous clear whose D is ERR or E0 or E1 or E2 or E3. No stack
* is deeper than three devices, the limit drawn from the stack variation study in
* Standard Cell Library Design for Sub-threshold Operation (section 3.1, Table 1,
* applied in the introduction of section 5). The OR is NAND3(s, NOR2, NOR2), with s
* the slave node that holds not ERR, so the pfet stacks stay at two.
*
* The local clocks, both transmission gates, the pfets of the NAND3 that drives d,
* the master's forward pfet, the clear pfet of the slave and the ERR output take
* edff_1's provisional sizes, two 1.05 um pfet fingers against one 0.42 um nfet. With
* single fingers on the NAND3, d charged the master node so slowly on the extracted
* cell that an E input 3 ns ahead of the edge was lost at ss_n40C_1v28. The NOR2
* gates, the keepers, the master's clear pfet and the slave's inverter were left at
* single minimum fingers: na and nb fall through their nfets when an E input rises,
* which is the edge that sets ERR, and a clear while CLK is high reaches s through
* MPSR without waiting for the master.

.SUBCKT errsticky4_1 CLK E0 E1 E2 E3 RESET_B VGND VNB VPB VPWR ERR
*.PININFO CLK:I E0:I E1:I E2:I E3:I RESET_B:I VGND:I VNB:I VPB:I VPWR:I ERR:O

* LOCAL CLOCKS
MNC0 clkn CLK VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPC0 clkn CLK VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
MNC1 clkp clkn VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPC1 clkp clkn VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2

* ERROR INPUTS, na = NOR(E0, E1) AND nb = NOR(E2, E3)
MPA0 pa E0 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MPA1 na E1 pa VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MNA0 na E0 VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MNA1 na E1 VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPB2 pb E2 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MPB3 nb E3 pb VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MNB2 nb E2 VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MNB3 nb E3 VGND VNB nfet_01v8 w=0.42 l=0.15 m=1

* NEXT STATE, d = NAND(s, na, nb) = ERR OR E0 OR E1 OR E2 OR E3
MPDS d s VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
MPDA d na VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
MPDB d nb VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
MNDS d s nd1 VNB nfet_01v8 w=0.42 l=0.15 m=1
MNDA nd1 na nd2 VNB nfet_01v8 w=0.42 l=0.15 m=1
MNDB nd2 nb VGND VNB nfet_01v8 w=0.42 l=0.15 m=1

* MASTER LATCH, OPEN WHILE CLK IS LOW, mb HIGH WHILE RESET_B IS LOW
MNMT d clkn m VNB nfet_01v8 w=0.42 l=0.15 m=1
MPMT d clkp m VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
MPMI mb m VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
MPMR mb RESET_B VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MNMI mb m nm2 VNB nfet_01v8 w=0.42 l=0.15 m=1
MNMR nm2 RESET_B VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPMK pm1 mb VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MPMC m clkn pm1 VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MNMC m clkp nm1 VNB nfet_01v8 w=0.42 l=0.15 m=1
MNMK nm1 mb VGND VNB nfet_01v8 w=0.42 l=0.15 m=1

* SLAVE LATCH, OPEN WHILE CLK IS HIGH, s HIGH WHILE RESET_B IS LOW
MNST mb clkp s VNB nfet_01v8 w=0.42 l=0.15 m=1
MPST mb clkn s VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
MNSI sb s VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPSI sb s VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MPSC ps1 clkp VPWR VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MPSK s sb ps1 VPB pfet_01v8_hvt w=0.42 l=0.15 m=1
MPSR s RESET_B VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
MNSC s clkn ns1 VNB nfet_01v8 w=0.42 l=0.15 m=1
MNSK ns1 sb ns2 VNB nfet_01v8 w=0.42 l=0.15 m=1
MNSR ns2 RESET_B VGND VNB nfet_01v8 w=0.42 l=0.15 m=1

* ERROR OUTPUT
MNE ERR s VGND VNB nfet_01v8 w=0.42 l=0.15 m=1
MPE ERR s VPWR VPB pfet_01v8_hvt w=1.05 l=0.15 m=2
.ENDS
