* edff_1 schematic bench, included after the models, the converted cell and the sources

.param vdd=1.28
.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-6 chgtol=1e-16 gmin=1e-15

* SUPPLIES
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* CELL UNDER TEST
xdut clk d vgnd vgnd vpwr vpwr q err edff_1
cq q 0 5f
cerr err 0 5f
