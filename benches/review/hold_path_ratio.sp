* Hold-padding path: 16 sky130_fd_sc_hd__dlygate4sd1_1 and buf_1 stages at 1.28 V, one corner per run
.param vdd=1.28
.option method=gear reltol=1e-4
.temp TEMP_VALUE
.lib "PDK_ROOT_VALUE/sky130A/libs.tech/combined/sky130.lib.spice" CORNER_VALUE
.include "EXTRACTED_VALUE/sky130_fd_sc_hd__buf_1.spice"
.include "EXTRACTED_VALUE/sky130_fd_sc_hd__dlygate4sd1_1.spice"

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin in 0 pwl(0 0 1n 0 1.1n {vdd} 20n {vdd} 20.1n 0)

* DRIVER AND PATH
xdrv in vgnd vgnd vpwr vpwr n0 sky130_fd_sc_hd__buf_1
xd1 n0 vgnd vgnd vpwr vpwr n1 sky130_fd_sc_hd__dlygate4sd1_1
xd2 n1 vgnd vgnd vpwr vpwr n2 sky130_fd_sc_hd__dlygate4sd1_1
xd3 n2 vgnd vgnd vpwr vpwr n3 sky130_fd_sc_hd__dlygate4sd1_1
xd4 n3 vgnd vgnd vpwr vpwr n4 sky130_fd_sc_hd__dlygate4sd1_1
xd5 n4 vgnd vgnd vpwr vpwr n5 sky130_fd_sc_hd__dlygate4sd1_1
xd6 n5 vgnd vgnd vpwr vpwr n6 sky130_fd_sc_hd__dlygate4sd1_1
xd7 n6 vgnd vgnd vpwr vpwr n7 sky130_fd_sc_hd__dlygate4sd1_1
xd8 n7 vgnd vgnd vpwr vpwr n8 sky130_fd_sc_hd__dlygate4sd1_1
xb1 n8 vgnd vgnd vpwr vpwr n9 sky130_fd_sc_hd__buf_1
xb2 n9 vgnd vgnd vpwr vpwr n10 sky130_fd_sc_hd__buf_1
xb3 n10 vgnd vgnd vpwr vpwr n11 sky130_fd_sc_hd__buf_1
xb4 n11 vgnd vgnd vpwr vpwr n12 sky130_fd_sc_hd__buf_1
xb5 n12 vgnd vgnd vpwr vpwr n13 sky130_fd_sc_hd__buf_1
xb6 n13 vgnd vgnd vpwr vpwr n14 sky130_fd_sc_hd__buf_1
xb7 n14 vgnd vgnd vpwr vpwr n15 sky130_fd_sc_hd__buf_1
xb8 n15 vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__buf_1
cload out 0 2f

.control
set num_threads=1
tran 2p 40n
meas tran rise_ps trig v(n0) val=0.64 rise=1 targ v(out) val=0.64 rise=1
meas tran fall_ps trig v(n0) val=0.64 fall=1 targ v(out) val=0.64 fall=1
echo "RESULT rise $&rise_ps fall $&fall_ps"
.endc
.end
