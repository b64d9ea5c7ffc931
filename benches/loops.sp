sutqtrim feedback loops: each follower-integrator and the hair-cell detector
.include ../build/xschem/wlr_ota.spice
.include ../build/xschem/hair_cell.spice

vdd vdd 0 {vdd}
vss vss 0 0

* follower-integrators
.param itail=1u alpha=1.5

vmid mid vss {vdd/2}

* loop breaks: 1 GH closes the loop at dc, 1 F injects the test signal
vtest test vss dc 0 ac 1
lbreak1 v1 fb1 1G
cinject1 fb1 test 1
lbreak2 v2 fb2 1G
cinject2 fb2 test 1

* fi1 and everything else that sits on v1, with the loads held at mid supply
* on their other terminals so that only the loop under test carries signal
xfi1 mid fb1 v1 tail_fi1 vss vdd vdd vss wlr_ota
ifi1 vdd tail_fi1 {itail}
xfi2_in v1 mid mid tail_a vss vdd vdd vss wlr_ota
ia vdd tail_a {itail}
xfb1_in v1 mid mid tail_b vss vdd vdd vss wlr_ota
xfb2_in v1 mid mid tail_b vss vdd vdd vss wlr_ota
ib vdd tail_b {alpha*itail}
xload1 v1 mid mid tail_c vss vdd vdd vss wlr_ota
ic vdd tail_c {itail}

* the two fb outputs on v1, at the wlr_ota output capacitance
xfb_out v1 vss cparasitic c=22f

* c1, wire and kick capacitor as in spice/sos.spice
xc1 v1 vss cap_cmim w=6.34e-6 l=6.34e-6
xw1 v1 vss cparasitic c=5f
xck v1 vss cap_cmim w=1.23e-6 l=1.23e-6

* fi2 and its v2 load
xfi2 mid fb2 v2 tail_fi2 vss vdd vdd vss wlr_ota
ifi2 vdd tail_fi2 {itail}
xfb1_inn mid v2 mid tail_d vss vdd vdd vss wlr_ota
xfb2_inn mid v2 mid tail_d vss vdd vdd vss wlr_ota
id vdd tail_d {alpha*itail}
xload2 v2 mid mid tail_e vss vdd vdd vss wlr_ota
ie vdd tail_e {itail}
xhair v2 vss cparasitic c=20f
xc2 v2 vss cap_cmim w=8.88e-6 l=8.88e-6
xw2 v2 vss cparasitic c=5f

* hair-cell detector
* ithr is the comparator threshold current (0.2 x its 0.1 uA bias, 22 nA with the sink drain near 1 V),
* which is the mean rectifier current at the threshold
.param scale=1 ithr=22n

bhc bias vss i = {0.25u*scale}*(temper + 273.15)/300.15
vsrc src vss {vdd/2 + 5m}
rsrc src in 10k
cin in vss 30f
vpd pd vss 0
vihr ihr vss {vdd/2}

* the follower loop closes inside the cell, so it is not broken: two copies carry ithr drawn from
* C_hr through the rectifiers, one with the loop working and one with the amplifier output va held
* by a large capacitor, and the return ratio follows from the impedance at hr of each,
* T = z_open/z_closed - 1, whose closed loop is 1/(1 + T) (T is about +7 at low frequency)
xhc in ihr pd bias vdd vss hair_cell
bdc xhc.hr vss i = {ithr*scale}*(temper + 273.15)/300.15
iinj vss xhc.hr dc 0 ac 1

xho in ihr pd bias_open vdd vss hair_cell
bho bias_open vss i = {0.25u*scale}*(temper + 273.15)/300.15
bdo xho.hr vss i = {ithr*scale}*(temper + 273.15)/300.15
iinjo vss xho.hr dc 0 ac 1
cva xho.va vss 1

.control
save v(v1) v(fb1) v(v2) v(fb2) xhc.hr xho.hr
ac dec 50 1k 1G

* the follower-integrator return ratios start at -90 degrees, integrators in unity feedback
let fi1_loop = -v(v1)/v(fb1)
let fi2_loop = -v(v2)/v(fb2)
let det_loop = v(xho.hr)/v(xhc.hr) - 1
wrdata fi1_loop.txt fi1_loop
wrdata fi2_loop.txt fi2_loop
wrdata det_loop.txt det_loop
.endc
.end
