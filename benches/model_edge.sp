sutqtrim edge of oscillation with the detector running on v2, as in a search

.include ../build/xschem/wlr_ota.spice
.include ../build/xschem/hair_cell.spice
.include ../build/xschem/comparator.spice
.include ../spice/sos.spice
.include ../build/layout/sos_wells.spice

.param alpha=1.9 itail=1u tkick=5u
* 1 TOhm from every node to ground, since the wells' stand-in can stop the time step on a
* weakly held node
.options method=gear reltol=1e-4 rshunt=1e12

vdd vdd 0 {vdd}
vss vss 0 0

ifi1 vdd tail_fi1 {itail}
ifi2 vdd tail_fi2 {itail}
ifb vdd tail_fb {alpha*itail}

vsrc vin vss {vdd/2}
vkick kick vss pwl(0 0 {tkick} 0 {tkick+1n} {vdd})
vmute mute vss {vdd}
vpd pd vss 0

xsos vin vin_m v1 v2 kick mute vss tail_fi1 tail_fi2 tail_fb vdd vss sos
xwells vin_m v1 v2 vss sos_wells

* next stage on v1 and v2
xload1 v1 vref load1 tail_l1 vss vdd vdd vss wlr_ota
xload2 v2 vref load2 tail_l2 vss vdd vdd vss wlr_ota
il1 vdd tail_l1 {itail}
il2 vdd tail_l2 {itail}
vref vref vss {vdd/2}
vload1 load1 vss {vdd/2}
vload2 load2 vss {vdd/2}

* detector powered as in a search, biased as in the detector bench
bhc bias_hc vss i = 0.25u*(temper + 273.15)/300.15
bcmp bias_cmp vss i = 0.1u*(temper + 273.15)/300.15
xhc v2 ihr pd bias_hc vdd vss hair_cell
xcmp ihr trip pd bias_cmp vdd vss comparator

.control
save v(v1) v(v2)

* growth of a kicked ring against alpha, bracketed on a grid of 0.05 between 1.80 and 2.40 and
* halved four times, then interpolated, as sos_ring does at 1x; the scan starts at 2.00 and goes
* up or down to the lowest grid point that grows, the bracket of a scan from 1.80
set alpha_low = 0
set alpha_high = 0
set growth_low = 0
set growth_high = 0
set alpha_now = 2.00
set runs = 0
set halvings = 0
while $runs < 18
  alterparam alpha = $alpha_now
  reset
  tran 5n 14u 4u
  let bpk = v(v1) - v(v2)
  meas tran amp1 pp bpk from=6u to=9u
  meas tran amp2 pp bpk from=11u to=14u
  let growth = ln(amp2/amp1)
  set growth_now = "$&growth"
  if $growth_now > 0
    set alpha_high = $alpha_now
    set growth_high = $growth_now
  else
    set alpha_low = $alpha_now
    set growth_low = $growth_now
  end
  if $alpha_high = 0
    if $alpha_now > 2.39
      break
    end
    let value = $alpha_now + 0.05
  else
    if $alpha_low = 0
      if $alpha_now < 1.81
        break
      end
      let value = $alpha_now - 0.05
    else
      if $halvings = 4
        break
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
  echo "edge_alpha_search = $&value"
else
  echo "error: no edge of oscillation found between alpha 1.80 and 2.40 with the detector running"
end
.endc
.end
