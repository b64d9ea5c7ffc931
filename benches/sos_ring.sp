sos ring-down after an input step, and the edge of oscillation
.include ../build/xschem/wlr_ota.spice
.include ../spice/sos.spice

.param alpha=1.5 itail=1u tstep=10u tkick=40u
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0

* the section and its tails on their own supply source, for its current
vsos vdd_sos 0 {vdd}
ifi1 vdd_sos tail_fi1 {itail}
ifi2 vdd_sos tail_fi2 {itail}
ifb vdd_sos tail_fb {alpha*itail}

* 40 mV step through 10 kOhm
vsrc src vss pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+10n} {vdd/2+0.04})
rsrc src vin 10k

vkick kick vss pwl(0 0 {tkick} 0 {tkick+1n} {vdd})
vmute mute vss 0

xsos vin v1 v2 kick mute vss tail_fi1 tail_fi2 tail_fb vdd_sos vss sos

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
save v(v1) v(v2) i(vsos)

* ring-down at alpha = 1.5
tran 5n 30u 10u
let bp = v(v1) - v(v2)
meas tran bp_mean avg bp from=27u to=30u
meas tran i_sos avg i(vsos) from=27u to=30u
let sos_supply_ua = -1e6*i_sos
let z = bp - bp_mean
let dz = deriv(z)
meas tran t1 when dz=0 cross=2 from=10.1u
meas tran t2 when dz=0 cross=3 from=10.1u
meas tran t3 when dz=0 cross=4 from=10.1u
meas tran t4 when dz=0 cross=5 from=10.1u
meas tran z1 find z at=t1
meas tran z2 find z at=t2
meas tran z3 find z at=t3
meas tran z4 find z at=t4
let lambda = (ln(abs(z1/z2)) + ln(abs(z2/z3)) + ln(abs(z3/z4)))/3
let q_ring = sqrt(pi*pi + lambda*lambda)/(2*lambda)
let f0_khz = 1e-3*sqrt(1 + (lambda/pi)^2)/(2*(t4 - t1)/3)
let bp_offset_mv = 1e3*bp_mean
print q_ring f0_khz bp_offset_mv sos_supply_ua
linearize bp
wrdata ring.txt bp

* edge of oscillation: growth of the kicked ring against alpha
* results are kept in shell variables because every tran starts a new plot
alterparam tstep=100u
alterparam tkick=5u
set edge = 0
set kick_mv = 0
set growth_last = 0
set alpha_last = 0
foreach a 1.70 1.75 1.80 1.85 1.90 1.95 2.00 2.05
  alterparam alpha = $a
  reset
  tran 5n 14u 4u
  let bpk = v(v1) - v(v2)
  meas tran amp1 pp bpk from=6u to=9u
  meas tran amp2 pp bpk from=11u to=14u
  let growth = ln(amp2/amp1)/5
  if (growth > 0) & ($growth_last < 0) & ($edge = 0)
    let edge_now = $alpha_last + ($a - $alpha_last)*$growth_last/($growth_last - growth)
    set edge = "$&edge_now"
    meas tran v2_max max v(v2) from=5.1u to=6.1u
    meas tran v2_min min v(v2) from=5.1u to=6.1u
    let kick_now = 500*(v2_max - v2_min)
    set kick_mv = "$&kick_now"
  end
  set growth_last = "$&growth"
  set alpha_last = $a
end
echo "edge_alpha = $edge"
echo "kick_ring_mv = $kick_mv"
.endc
.end
