sos ring-down after an input step, and the edge of oscillation
.include ../build/xschem/wlr_ota.spice
.include ../spice/sos.spice
.include ../build/layout/sos_wells.spice

.param alpha=1.5 itail=1u tstep=10u tkick=40u
* 1 TOhm from every node to ground, since the wells' stand-in can stop the time step on a
* weakly held node
.options method=gear reltol=1e-4 rshunt=1e12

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

* edge of oscillation at 1x, 0.5x and 2x I_T: growth of a kicked ring against alpha
* alpha is bracketed on a grid of 0.05 between 1.70 and 2.30 and the bracket halved four times
* (0.003), then the growth is interpolated inside it; times follow 1/I_T so every current sees
* the same periods
* the scan starts at 2.00 and goes up or down to the lowest grid point that grows; the other
* currents start from the 1x bracket, which saves runs but gives the same bracket as a scan
* from 1.70 while the growth rises with alpha
* results are kept in shell variables because every tran starts a new plot
alterparam tstep=1
set scan_from = 2.00
foreach scale 1 0.5 2
  let value = 1e-6*$scale
  set itail_now = "$&value"
  let value = 5e-6/$scale
  set tkick_now = "$&value"
  let value = 5e-9/$scale
  set tres = "$&value"
  let value = 14e-6/$scale
  set tstop = "$&value"
  let value = 4e-6/$scale
  set tstart = "$&value"
  let value = 6e-6/$scale
  set early_from = "$&value"
  let value = 9e-6/$scale
  set early_to = "$&value"
  let value = 11e-6/$scale
  set late_from = "$&value"
  let value = 6.1e-6/$scale
  set kick_to = "$&value"
  let value = 5.1e-6/$scale
  set kick_from = "$&value"
  alterparam itail = $itail_now
  alterparam tkick = $tkick_now
  set alpha_low = 0
  set alpha_high = 0
  set growth_low = 0
  set growth_high = 0
  set alpha_now = $scan_from
  set runs = 0
  set halvings = 0
  while $runs < 18
    alterparam alpha = $alpha_now
    reset
    tran $tres $tstop $tstart
    let bpk = v(v1) - v(v2)
    meas tran amp1 pp bpk from=$early_from to=$early_to
    meas tran amp2 pp bpk from=$late_from to=$tstop
    meas tran v2_max max v(v2) from=$kick_from to=$kick_to
    meas tran v2_min min v(v2) from=$kick_from to=$kick_to
    let growth = ln(amp2/amp1)
    set growth_now = "$&growth"
    let value = 500*(v2_max - v2_min)
    set kick_now = "$&value"
    if $growth_now > 0
      set alpha_high = $alpha_now
      set growth_high = $growth_now
    else
      set alpha_low = $alpha_now
      set growth_low = $growth_now
    end
    if $alpha_high = 0
      if $alpha_now > 2.29
        break
      end
      let value = $alpha_now + 0.05
    else
      if $alpha_low = 0
        if $alpha_now < 1.71
          break
        end
        let value = $alpha_now - 0.05
      else
        if $halvings = 4
          break
        end
        if $halvings = 0
          set scan_from = $alpha_low
        end
        let value = ($alpha_low + $alpha_high)/2
        let halving = $halvings + 1
        set halvings = "$&halving"
      end
    end
    set alpha_now = "$&value"
    let value = $runs + 1
    set runs = "$&value"
  end
  * no bracket leaves the figure unprinted, so the bench fails instead of reporting a default
  if ($alpha_low > 0) & ($alpha_high > 0) & ($halvings = 4)
    let value = $alpha_low + ($alpha_high - $alpha_low)*(0 - ($growth_low))/(($growth_high) - ($growth_low))
    if $scale = 0.5
      set edge_half = "$&value"
    end
    if $scale = 1
      set edge_unit = "$&value"
      set kick_mv = $kick_now
    end
    if $scale = 2
      set edge_double = "$&value"
    end
  else
    echo "error: no edge of oscillation found between alpha 1.70 and 2.30 at $scale x I_T"
  end
end
alterparam itail = 1u
if $?edge_half & $?edge_unit & $?edge_double
  echo "edge_alpha_half = $edge_half"
  echo "edge_alpha = $edge_unit"
  echo "edge_alpha_double = $edge_double"
  compose edges values $edge_half $edge_unit $edge_double
  let spread = vecmax(edges) - vecmin(edges)
  echo "edge_spread = $&spread"
  echo "kick_ring_mv = $kick_mv"
end
.endc
.end
