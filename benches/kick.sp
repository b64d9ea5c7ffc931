sos kick: ring at v2 in the first microsecond after a kick near the edge of oscillation
.include ../build/xschem/wlr_ota.spice
.include ../spice/sos.spice
.include ../build/layout/sos_wells.spice

.param alpha=2.0 itail=1u
* 1 TOhm from every node to ground, since the wells' stand-in can stop the time step on a
* weakly held node
.options method=gear reltol=1e-4 rshunt=1e12

vdd vdd 0 {vdd}
vss vss 0 0

* tails from their own supply source, as in the sos_ring bench
vsos vdd_sos 0 {vdd}
ifi1 vdd_sos tail_fi1 {itail}
ifi2 vdd_sos tail_fi2 {itail}
ifb vdd_sos tail_fb {alpha*itail}

vsrc src vss {vdd/2}
rsrc src vin 10k

vkick kick vss pwl(0 0 5u 0 5.001u {vdd})
vmute mute vss 0

xsos vin vin_m v1 v2 kick mute vss tail_fi1 tail_fi2 tail_fb vdd_sos vss sos
xwells vin_m v1 v2 vss sos_wells

* next stage on v1 and v2, and the hair cell input on v2
xload1 v1 vref load1 tail_l1 vss vdd vdd vss wlr_ota
xload2 v2 vref load2 tail_l2 vss vdd vdd vss wlr_ota
il1 vdd tail_l1 {itail}
il2 vdd tail_l2 {itail}
vref vref vss {vdd/2}
vload1 load1 vss {vdd/2}
vload2 load2 vss {vdd/2}
xhair v2 vss cparasitic c=20f

.control
save v(v2)
tran 5n 6.1u 4u

* half the swing of v2 over the microsecond after the kick
meas tran v2_max max v(v2) from=5.1u to=6.1u
meas tran v2_min min v(v2) from=5.1u to=6.1u
let kick_ring_mv = 500*(v2_max - v2_min)
print kick_ring_mv
.endc
.end
